* Small macro for the probe finder: two levels, a ground port and m copies
.subckt stage VCC VSS IN OUT
xq1   OUT  IN   tail VSS  npn13G2 Nx=1 selft=1
xq2   tail bias VSS  VSS  npn13G2 Nx=2
xm1   IN   IN   VSS  VSS  sg13_lv_nmos w=1u l=0.13u
.ends stage
.subckt atrium_lo VCC VDDL VSS A B
xs1   VCC VSS A mid stage
xs2   VCC VSS mid B stage
xinv  B   VDDL  VSS VSS   sg13_lv_pmos w=1u l=0.13u
.ends atrium_lo
