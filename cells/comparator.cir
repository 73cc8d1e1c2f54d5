.subckt comparator VDDA VSS VREF IN OUT VBN VBNC VBP VBPC PD_H PD_HB
* PEDESTAL
XRPED VREF THRESH VSS rppd w=1u l=33.5u b=0 ; 8.8 kohm, 3 LSB below VREF at 1 uA
XMP1 P1 VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; ten NMOS units in series, 1 uA like the rundown current
XMP2 P2 VBN P1 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP3 P3 VBN P2 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP4 P4 VBN P3 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP5 P5 VBN P4 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP6 P6 VBN P5 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP7 P7 VBN P6 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP8 P8 VBN P7 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP9 P9 VBN P8 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit
XMP10 THRESH VBN P9 VSS sg13_hv_nmos w=2u l=2u ng=1 ; series unit

* INPUT STAGE
XMTAIL TAIL VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; four units, 40 uA, for the speed of the larger pair
XMIN LOAD IN TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 ; input, on HOLDC; 80 um2 so the pair offset is near 1 mV
XMREF STAGE1 THRESH TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 ; threshold side, same as XMIN
XMLOAD LOAD LOAD VDDA VDDA sg13_hv_pmos w=6u l=2u ng=2 ; mirror diode, long so its gm and its share of the offset stay small; two fingers, so the end dummies sit wholly on VDDA
XMMIRROR STAGE1 LOAD VDDA VDDA sg13_hv_pmos w=6u l=2u ng=2 ; mirror output

* GAIN STAGE
XMGAIN STAGE2 STAGE1 VDDA VDDA sg13_hv_pmos w=3u l=1u ng=1 ; the mirror's W/L at 20 uA, small to keep STAGE1 fast; its offset is divided by the first stage gain
XMSINK STAGE2 VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 ; two NMOS units, 20 uA
XMPD STAGE2 PD_HB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; PD: STAGE2 to VDDA, so OUT is low

* OUTPUT
XMOUTP OUT STAGE2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ; inverter into the lvldn input
XMOUTN OUT STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; inverter pull-down
.ends
