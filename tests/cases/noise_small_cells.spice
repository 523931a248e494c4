* Small extracted cells for tests/test_noise_sources.py, written by hand in the form of signoff's cells.spice
* ref, extracted
.subckt ref VDDA VSS BIAS
X0 VDDA BIAS BIAS VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
Cw0 BIAS VSS 1.5e-15
.ends ref

* top, extracted
.subckt top VDDA VSS IN OUT BIAS
X0 xamp_mid IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS IN xamp_mid VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 OUT BIAS xamp_s1 VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X3 xamp_s1 BIAS VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X4 xamp_mid VSS OUT VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X5 OUT IN cap_cmim l=1u w=1u w=1u l=1u
Cw0 IN OUT 5e-16
Cw1 OUT xamp_mid 2e-16
.ends top
