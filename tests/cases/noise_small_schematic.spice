* Small schematic for tests/test_noise_sources.py, written by hand in the netlister's form
.subckt amp VDDA VSS IN OUT BIAS
Xinput MID IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
Xload__s1 OUT BIAS S1 VDDA sg13_lv_pmos w=1u l=2u ng=1
Xload__s2 S1 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
Xcascode OUT VSS MID VSS sg13_lv_nmos w=1u l=0.5u ng=1
Xcf OUT IN cap_cmim w=1u l=1u
.ends

.subckt top VDDA VSS IN OUT BIAS
XAMP VDDA VSS IN OUT BIAS amp
.ends

.subckt ref VDDA VSS BIAS
Xdiode BIAS BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
.ends
