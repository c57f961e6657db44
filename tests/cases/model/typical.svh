// dewmix_model parameters: the model's own defaults
localparam real P_T_IN    = 1.0;
localparam real P_A1      = 8.0e-3;
localparam real P_A3      = -0.08;
localparam real P_ETA     = 0.9;
localparam real P_GQ      = 1.0;
localparam real P_PHQ_DEG = 0.0;
localparam real P_F_HP    = 15.0e6;
localparam real P_F_P     = 4.0e9;
localparam real P_ZT      = 700.0;
localparam real P_G_BUF   = 0.94;
localparam int  P_COUPLER   = 0;
localparam real P_G_TI      = 1.0;
localparam real P_PH_TI_DEG = 0.0;
localparam real P_G_TQ      = 1.0;
localparam real P_PH_TQ_DEG = 90.0;
