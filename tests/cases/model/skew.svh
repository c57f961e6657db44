// dewmix_model parameters: Q branch off in gain and phase, pin loss, narrower IF, and a coupler
// stage that stays off whatever its branches hold
localparam real P_T_IN    = 0.85;
localparam real P_A1      = 6.5e-3;
localparam real P_A3      = -0.11;
localparam real P_ETA     = 0.82;
localparam real P_GQ      = 0.97;
localparam real P_PHQ_DEG = -2.3;
localparam real P_F_HP    = 25.0e6;
localparam real P_F_P     = 2.5e9;
localparam real P_ZT      = 820.0;
localparam real P_G_BUF   = 0.9;
localparam int  P_COUPLER   = 0;
localparam real P_G_TI      = 0.5;
localparam real P_PH_TI_DEG = 37.0;
localparam real P_G_TQ      = 2.0;
localparam real P_PH_TQ_DEG = -61.0;
