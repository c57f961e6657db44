// dewmix_model parameters: the coupler stage on, TI stronger than TQ and lagging by less than 90 deg
localparam real P_T_IN      = 0.98;
localparam real P_A1        = 1.0e-2;
localparam real P_A3        = -0.036;
localparam real P_ETA       = 0.82;
localparam real P_GQ        = 1.01;
localparam real P_PHQ_DEG   = -0.4;
localparam real P_F_HP      = 15.0e6;
localparam real P_F_P       = 6.0e9;
localparam real P_ZT        = 950.0;
localparam real P_G_TI      = 0.95;
localparam real P_PH_TI_DEG = 170.0;
localparam real P_G_TQ      = 0.87;
localparam real P_PH_TQ_DEG = -102.5;
localparam real P_G_BUF     = 0.94;
localparam int  P_COUPLER   = 1;
