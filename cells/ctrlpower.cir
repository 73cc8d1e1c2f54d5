.subckt ctrlpower VDDD VSS PD VDDC PDC XCLAMP_N ZRESET_N HRESET_N RFOPEN ARM HOLD RUNDOWN
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY OVERFLOW
XMHDR VDDC HDRG VDDD VDDD sg13_hv_pmos w=300u l=0.45u ng=60 ; supply switch of the controller: thick oxide, 0.1 nA per 10 um off at ff_hot, 90 ohm on at ss_cold
XMDEC VSS VDDC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=10 ; decoupling of the switched supply, about 13 pF: holds the clock-edge droop near 30 mV
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; PD inverse, always on
XMPDP PDB PD VDDD VDDD sg13_lv_pmos w=1u l=0.26u ng=1 ; off in PD, long for less leakage
XMHGN HDRG PDB VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ; turns the switch on over a few ns, so the decoupling charges at a few mA
XMHGP HDRG PDB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 ; holds the switch gate at VDDD in PD
XMSNC RDYB VDDC NS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ; rail sense: trips near half of VDDD, so the slow stage below sets the margin
XMSND NS PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; series device of the sense, off in PD
XMSPC RDYB VDDC VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ; pull-up of the sense, on until VDDC is within a threshold of VDDD
XMSPD RDYB PDB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pull-up in PD
XMBN PDCB RDYB VSS VSS sg13_lv_nmos w=0.5u l=0.26u ng=1 ; squares the slow edge of the sense
XMBP PDCB RDYB VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 ; slow on purpose: VDDC finishes its ramp before PDC falls
XMCN PDC PDCB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the controller's PD and the clamp gates, 40 fF
XMCP PDC PDCB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 ; holds PDC high in PD, so the controller stays cleared until its supply is up
XMCLXC XCLAMP_N PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation: holds the line low while the controller is off, its reset level
XMCLZR ZRESET_N PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of the Z reset line
XMCLHR HRESET_N PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of the HOLDC reset line
XMCLRF RFOPEN PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of the Rf switch line
XMCLAR ARM PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of ARM
XMCLHO HOLD PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of HOLD
XMCLRU RUNDOWN PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of RUNDOWN
XMCLC7 CODE7 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of the code pins, low in PD
XMCLC6 CODE6 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC5 CODE5 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC4 CODE4 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC3 CODE3 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC2 CODE2 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC1 CODE1 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLC0 CODE0 PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; code pin
XMCLRD READY PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of READY
XMCLOV OVERFLOW PDC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; isolation of OVERFLOW
XWVDDC VDDC VSS cparasitic C=100f ; route of the switched supply to the controller's rows
XWHDRG HDRG VSS cparasitic C=10f ; route of the switch gate
XWPDCB PDCB VSS cparasitic C=20f ; route of the delay node
XWPDC PDC VSS cparasitic C=20f ; route of PDC to the controller and the clamps
.ends
