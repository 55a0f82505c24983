localparam real LoopRefPeriod  = 4.0e-9;
localparam real LoopFineStep   = four;
localparam real LoopTdcDelay   = 9.43e-12;
localparam real LoopAlpha      = 0.124;
localparam real LoopZeroFreq   = 1.5e6;
localparam int KpFracBits = 12;
localparam int KiFracBits = 16;
