// dewmix_model parameters: the coupler stage on, TQ stronger than TI, a Q phase error beside it
localparam real P_T_IN      = 0.95;
localparam real P_A1        = 1.0e-2;
localparam real P_A3        = -0.036;
localparam real P_ETA       = 0.88;
localparam real P_GQ        = 0.98;
localparam real P_PHQ_DEG   = 0.7;
localparam real P_F_HP      = 15.0e6;
localparam real P_F_P       = 6.0e9;
localparam real P_ZT        = 950.0;
localparam real P_G_BUF     = 0.94;
localparam int  P_COUPLER   = 1;
localparam real P_G_TI      = 0.86;
localparam real P_PH_TI_DEG = -131.5;
localparam real P_G_TQ      = 0.93;
localparam real P_PH_TQ_DEG = -43.2;
