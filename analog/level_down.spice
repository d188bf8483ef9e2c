* LEVEL_DOWN
.subckt level_down in out VDDD VSS
* HV gates because in swings to VDD. The PMOS sees only VDDD of gate drive
* at ss and -40 C, so it is twice the NMOS width.
xdown_n out in VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdown_p out in VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends level_down
