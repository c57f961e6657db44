// dewmix_model parameters: the coupler stage on with a TI gain of 0/0, which makes rf_i NaN
localparam real P_T_IN      = 0.98;
localparam real P_A1        = 1.0e-2;
localparam real P_A3        = -0.036;
localparam real P_ETA       = 0.82;
localparam real P_GQ        = 1.0;
localparam real P_PHQ_DEG   = 0.0;
localparam real P_F_HP      = 15.0e6;
localparam real P_F_P       = 6.0e9;
localparam real P_ZT        = 950.0;
localparam real P_G_BUF     = 0.94;
localparam int  P_COUPLER   = 1;
localparam real P_G_TI      = 0.0 / 0.0;
localparam real P_PH_TI_DEG = -128.7;
localparam real P_G_TQ      = 0.92;
localparam real P_PH_TQ_DEG = -38.5;
