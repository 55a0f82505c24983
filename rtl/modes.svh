// Mode encoding of the CTRL register.
localparam logic [1:0] ModeBypass = 2'd0;
localparam logic [1:0] ModeLock   = 2'd1;
localparam logic [1:0] ModeHold   = 2'd2;
