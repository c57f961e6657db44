// dewmix_model parameters: Q branch off in gain and phase, pin loss, narrower IF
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
