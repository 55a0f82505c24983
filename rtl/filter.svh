// Commands of the loop filter.
localparam logic [1:0] FilterHold    = 2'd0;
localparam logic [1:0] FilterRun     = 2'd1;
localparam logic [1:0] FilterLoad    = 2'd2;
localparam logic [1:0] FilterPattern = 2'd3;
