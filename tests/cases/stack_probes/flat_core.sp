* The same core as the extractor writes it: one level, the cells' names joined by '_'.
.subckt dewmix_core VCC GND RF LOIP LOIN VBQ OIP OIN
XGMI_XQ1 EPI xgmi_x xgmi_e1 GND npn13G2 nx=1
XQDI_XQ5 OIP xqdi_bp EPI GND npn13G2 nx=1
XQDI_XQ6 OIN xqdi_bn EPI GND npn13G2 nx=1
V0 xgmi_x GND {vx}
V1 xgmi_e1 GND {ve1}
V2 xqdi_bp GND 0.8
V3 xqdi_bn GND 0.9
V4 EPI GND 1.0
V5 OIP GND 2.5
V6 OIN GND {voin}
.ends dewmix_core
