* The cells of bench noise
* column_bias, extracted by Magic
.subckt column_bias VDDA VSS IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK
X0 cas_diode cas_diode casm VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 out_diode out_diode VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X2 VBP_FOLD VDDA cap_cmim l=90u w=11u
X3 VBN_OUT VDDA out_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X4 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X5 fold_diode fold_diode VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X6 out_diode IREF_OUT VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X7 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X8 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X9 cascode_filter_s1 VDDA cas_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X10 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X11 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X12 VBN_OUT VSS cap_cmim l=60u w=11u
X13 fold_filter_s2 VDDA fold_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X14 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X15 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X16 VSS IREF_CAS IREF_CAS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X17 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X18 VBP_FOLD VDDA fold_filter_s1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X19 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X20 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X21 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X22 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X23 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X24 fold_filter_s1 VDDA fold_filter_s2 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X25 VBP_CAS VDDA cap_cmim l=60u w=11u
X26 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X27 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X28 VSS IREF_FOLD IREF_FOLD VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X29 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X30 VBP_CAS VDDA cascode_filter_s1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X31 casm casm VDDA VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X32 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X33 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X34 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X35 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X36 cas_diode IREF_CAS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X37 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X38 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X39 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X40 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X41 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X42 VDDA IREF_OUT IREF_OUT VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X43 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X44 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X45 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X46 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X47 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X48 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X49 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X50 fold_diode IREF_FOLD VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X51 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X52 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X53 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
Cw0 IREF_CAS IREF_FOLD 7.634e-17
Cw1 IREF_CAS IREF_KRUM 2.9039e-16
Cw2 IREF_CAS IREF_SINK 2.89e-18
Cw3 IREF_CAS VBN_OUT 3.435e-17
Cw4 IREF_CAS VBN_SINK 5.2893e-16
Cw5 IREF_CAS VBP_CAS 2.733e-17
Cw6 IREF_CAS VBP_FOLD 1.1805e-16
Cw7 IREF_CAS VBP_KRUM 1.0712e-16
Cw8 IREF_CAS VDDA 1.04953e-15
Cw9 IREF_CAS VSS 9.60758e-15
Cw10 IREF_CAS cas_diode 8.0218e-16
Cw11 IREF_CAS cascode_filter_s1 4.261e-17
Cw12 IREF_CAS casm 1.9036e-16
Cw13 IREF_CAS fold_diode 9.747e-17
Cw14 IREF_CAS fold_filter_s1 4.261e-17
Cw15 IREF_CAS fold_filter_s2 4.272e-17
Cw16 IREF_CAS out_diode 6.596e-17
Cw17 IREF_FOLD IREF_KRUM 1.6163e-16
Cw18 IREF_FOLD IREF_OUT 1.906e-17
Cw19 IREF_FOLD IREF_SINK 1.49e-18
Cw20 IREF_FOLD VBN_OUT 5.96696e-15
Cw21 IREF_FOLD VBN_SINK 1.0709e-16
Cw22 IREF_FOLD VBP_CAS 1.247e-17
Cw23 IREF_FOLD VBP_FOLD 2.036e-17
Cw24 IREF_FOLD VBP_KRUM 6.399e-17
Cw25 IREF_FOLD VDDA 7.8319e-16
Cw26 IREF_FOLD VSS 1.11649e-14
Cw27 IREF_FOLD cas_diode 1.311e-17
Cw28 IREF_FOLD cascode_filter_s1 2.558e-17
Cw29 IREF_FOLD fold_diode 1.24513e-15
Cw30 IREF_FOLD fold_filter_s1 2.558e-17
Cw31 IREF_FOLD fold_filter_s2 2.569e-17
Cw32 IREF_FOLD out_diode 1.409e-17
Cw33 IREF_KRUM IREF_OUT 1.96e-18
Cw34 IREF_KRUM IREF_SINK 2.6335e-16
Cw35 IREF_KRUM VBN_OUT 2.4092e-16
Cw36 IREF_KRUM VBN_SINK 1.06682e-15
Cw37 IREF_KRUM VBP_CAS 4.5439e-16
Cw38 IREF_KRUM VBP_FOLD 3.9478e-16
Cw39 IREF_KRUM VBP_KRUM 5.73276e-14
Cw40 IREF_KRUM VDDA 3.96515e-15
Cw41 IREF_KRUM VSS 1.1003e-13
Cw42 IREF_KRUM cas_diode 2.1556e-16
Cw43 IREF_KRUM cascode_filter_s1 3.09262e-15
Cw44 IREF_KRUM casm 3.41e-18
Cw45 IREF_KRUM fold_diode 3.9599e-16
Cw46 IREF_KRUM fold_filter_s1 3.12942e-15
Cw47 IREF_KRUM fold_filter_s2 1.8209e-16
Cw48 IREF_KRUM out_diode 4.7404e-16
Cw49 IREF_OUT IREF_SINK 2.8887e-16
Cw50 IREF_OUT VBN_OUT 1.743e-16
Cw51 IREF_OUT VBN_SINK 1.1656e-16
Cw52 IREF_OUT VBP_FOLD 6.78e-18
Cw53 IREF_OUT VBP_KRUM 1.502e-17
Cw54 IREF_OUT VDDA 8.37868e-15
Cw55 IREF_OUT VSS 2.8231e-16
Cw56 IREF_OUT cas_diode 6.97e-18
Cw57 IREF_OUT casm 1.3214e-16
Cw58 IREF_OUT fold_diode 7.065e-17
Cw59 IREF_OUT out_diode 1.22292e-15
Cw60 IREF_SINK VBN_OUT 8.834e-17
Cw61 IREF_SINK VBN_SINK 5.99161e-14
Cw62 IREF_SINK VBP_CAS 1.6639e-16
Cw63 IREF_SINK VBP_FOLD 1.0144e-16
Cw64 IREF_SINK VBP_KRUM 6.9276e-16
Cw65 IREF_SINK VDDA 1.1445e-13
Cw66 IREF_SINK VSS 2.4223e-15
Cw67 IREF_SINK cas_diode 2.8435e-16
Cw68 IREF_SINK cascode_filter_s1 1.1e-18
Cw69 IREF_SINK casm 9.388e-16
Cw70 IREF_SINK fold_diode 2.6866e-16
Cw71 IREF_SINK fold_filter_s1 1.32e-18
Cw72 IREF_SINK out_diode 2.8969e-16
Cw73 VBN_OUT VBN_SINK 5.30122e-15
Cw74 VBN_OUT VBP_CAS 1.54697e-15
Cw75 VBN_OUT VBP_FOLD 3.956e-17
Cw76 VBN_OUT VBP_KRUM 9.3393e-16
Cw77 VBN_OUT VDDA 1.10752e-14
Cw78 VBN_OUT VSS 7.82256e-15
Cw79 VBN_OUT cas_diode 5.372e-17
Cw80 VBN_OUT cascode_filter_s1 3.334e-17
Cw81 VBN_OUT casm 1.05e-18
Cw82 VBN_OUT fold_diode 3.8357e-16
Cw83 VBN_OUT fold_filter_s1 4.037e-17
Cw84 VBN_OUT fold_filter_s2 3.306e-17
Cw85 VBN_OUT out_diode 1.0548e-14
Cw86 VBN_SINK VBP_CAS 5.24931e-15
Cw87 VBN_SINK VBP_FOLD 1.7262e-16
Cw88 VBN_SINK VBP_KRUM 7.4232e-16
Cw89 VBN_SINK VDDA 8.30308e-15
Cw90 VBN_SINK VSS 7.28489e-14
Cw91 VBN_SINK cas_diode 5.7582e-16
Cw92 VBN_SINK cascode_filter_s1 1.7571e-16
Cw93 VBN_SINK casm 2.2399e-16
Cw94 VBN_SINK fold_diode 6.5404e-16
Cw95 VBN_SINK fold_filter_s1 1.7293e-16
Cw96 VBN_SINK fold_filter_s2 1.642e-16
Cw97 VBN_SINK out_diode 8.85664e-15
Cw98 VBP_CAS VBP_FOLD 1.47059e-15
Cw99 VBP_CAS VBP_KRUM 2.9546e-16
Cw100 VBP_CAS VDDA 7.50821e-15
Cw101 VBP_CAS VSS 2.98055e-15
Cw102 VBP_CAS cas_diode 8.385e-17
Cw103 VBP_CAS cascode_filter_s1 8.85793e-15
Cw104 VBP_CAS casm 1.973e-17
Cw105 VBP_CAS fold_diode 4.732e-17
Cw106 VBP_CAS fold_filter_s1 5.782e-17
Cw107 VBP_CAS fold_filter_s2 5.829e-17
Cw108 VBP_CAS out_diode 8.56e-17
Cw109 VBP_FOLD VBP_KRUM 1.5685e-16
Cw110 VBP_FOLD VDDA 7.75475e-15
Cw111 VBP_FOLD VSS 7.25286e-15
Cw112 VBP_FOLD cas_diode 3.87937e-15
Cw113 VBP_FOLD cascode_filter_s1 2.744e-17
Cw114 VBP_FOLD casm 2.2173e-16
Cw115 VBP_FOLD fold_diode 4.528e-17
Cw116 VBP_FOLD fold_filter_s1 8.84126e-15
Cw117 VBP_FOLD fold_filter_s2 2.232e-17
Cw118 VBP_FOLD out_diode 8.734e-17
Cw119 VBP_KRUM VDDA 3.42045e-14
Cw120 VBP_KRUM VSS 5.40567e-15
Cw121 VBP_KRUM cas_diode 1.0487e-15
Cw122 VBP_KRUM cascode_filter_s1 8.361e-17
Cw123 VBP_KRUM casm 3.7887e-15
Cw124 VBP_KRUM fold_diode 1.6962e-16
Cw125 VBP_KRUM fold_filter_s1 6.639e-17
Cw126 VBP_KRUM fold_filter_s2 1.3026e-16
Cw127 VBP_KRUM out_diode 6.6077e-16
Cw128 VDDA VSS 7.47322e-14
Cw129 VDDA cas_diode 5.24853e-15
Cw130 VDDA cascode_filter_s1 8.10463e-15
Cw131 VDDA casm 6.67696e-15
Cw132 VDDA fold_diode 1.77746e-14
Cw133 VDDA fold_filter_s1 4.58333e-15
Cw134 VDDA fold_filter_s2 4.79208e-15
Cw135 VDDA out_diode 1.07061e-14
Cw136 VSS cas_diode 1.9723e-15
Cw137 VSS cascode_filter_s1 1.74954e-15
Cw138 VSS casm 9.809e-16
Cw139 VSS fold_diode 8.29303e-15
Cw140 VSS fold_filter_s1 1.47458e-15
Cw141 VSS fold_filter_s2 4.2047e-15
Cw142 VSS out_diode 9.40017e-15
Cw143 cas_diode cascode_filter_s1 8.87455e-15
Cw144 cas_diode casm 4.86339e-15
Cw145 cas_diode fold_diode 6.533e-17
Cw146 cas_diode fold_filter_s1 4.582e-17
Cw147 cas_diode fold_filter_s2 5.148e-17
Cw148 cas_diode out_diode 4.8058e-16
Cw149 cascode_filter_s1 fold_diode 6.812e-17
Cw150 cascode_filter_s1 fold_filter_s1 3.98933e-15
Cw151 cascode_filter_s1 fold_filter_s2 1.6976e-16
Cw152 cascode_filter_s1 out_diode 7.719e-17
Cw153 casm fold_diode 3.824e-17
Cw154 casm out_diode 6.023e-17
Cw155 fold_diode fold_filter_s1 1.1884e-16
Cw156 fold_diode fold_filter_s2 1.30398e-14
Cw157 fold_diode out_diode 1.02653e-15
Cw158 fold_filter_s1 fold_filter_s2 1.26567e-14
Cw159 fold_filter_s1 out_diode 7.675e-17
Cw160 fold_filter_s2 out_diode 7.699e-17
.ends column_bias

* channel, extracted by Magic
.subckt channel VDDA VSS IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK
X0 xcsa_x VBP_FOLD VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X1 IN VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X2 IN xcsa_pd VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=8u pre_layout=0
X3 VDDA VBP_KRUM xcsa_kt VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X4 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X5 xcsa_nd xcsa_nd VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X6 OUT VBN_OUT VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X7 VDDA xcsa_pd xcsa_pd VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=8u pre_layout=0
X8 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X9 xcsa_pd xcsa_lg xcsa_nd VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X10 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X11 VDDA VBP_FOLD xcsa_x VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X12 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X13 OUT VBP_CAS xcsa_x VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X14 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X15 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X16 xcsa_lgm xcsa_ld VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X17 xcsa_ldm xcsa_ld VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X18 xcsa_kt VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X19 VDDA VBP_FOLD xcsa_x VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X20 xcsa_lg VSS cap_cmim l=16u w=16u
X21 xcsa_lg xcsa_ld xcsa_lgm VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X22 xcsa_ld xcsa_ld xcsa_ldm VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X23 VDDA VBP_KRUM xcsa_kt VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X24 xcsa_x VBP_FOLD VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X25 xcsa_kt VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X26 VDDA VBP_KRUM xcsa_lg VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X27 xcsa_ld OUT xcsa_kt VDDA sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=3.35u pre_layout=0
X28 OUT IN cap_cmim l=1.8u w=1.8u
X29 IN VREF xcsa_kt VDDA sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=3.35u pre_layout=0
X30 xcsa_lg VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
Cw0 IN OUT 5.1554e-16
Cw1 IN VBN_OUT 2.3398e-16
Cw2 IN VBN_SINK 3.0552e-16
Cw3 IN VBP_CAS 1.82e-18
Cw4 IN VBP_KRUM 5.8e-18
Cw5 IN VDDA 3.7521e-16
Cw6 IN VREF 1.4883e-16
Cw7 IN VSS 8.45578e-15
Cw8 IN xcsa_kt 2.2717e-16
Cw9 IN xcsa_ld 3.6704e-16
Cw10 IN xcsa_ldm 2.3446e-16
Cw11 IN xcsa_lg 3.9398e-16
Cw12 IN xcsa_lgm 8.685e-17
Cw13 IN xcsa_nd 1.055e-16
Cw14 IN xcsa_pd 1.5337e-16
Cw15 IN xcsa_x 6.8994e-16
Cw16 OUT VBN_OUT 4.8019e-16
Cw17 OUT VBN_SINK 5.053e-17
Cw18 OUT VBP_CAS 4.7509e-16
Cw19 OUT VBP_FOLD 1.3023e-16
Cw20 OUT VBP_KRUM 9.098e-17
Cw21 OUT VDDA 1.56641e-15
Cw22 OUT VREF 2.4566e-16
Cw23 OUT VSS 1.28288e-15
Cw24 OUT xcsa_kt 1.0684e-15
Cw25 OUT xcsa_ld 5.1474e-16
Cw26 OUT xcsa_ldm 2.735e-17
Cw27 OUT xcsa_lg 6.2582e-16
Cw28 OUT xcsa_lgm 2.699e-17
Cw29 OUT xcsa_nd 2.462e-17
Cw30 OUT xcsa_pd 4.017e-17
Cw31 OUT xcsa_x 1.14331e-15
Cw32 VBN_OUT VBN_SINK 2.472e-17
Cw33 VBN_OUT VDDA 1.8857e-16
Cw34 VBN_OUT VSS 1.47318e-15
Cw35 VBN_OUT xcsa_kt 7.5e-18
Cw36 VBN_OUT xcsa_ld 4.628e-17
Cw37 VBN_OUT xcsa_ldm 5.738e-17
Cw38 VBN_OUT xcsa_lg 1.862e-17
Cw39 VBN_OUT xcsa_lgm 1.552e-17
Cw40 VBN_OUT xcsa_nd 1.964e-17
Cw41 VBN_OUT xcsa_x 2.6392e-16
Cw42 VBN_SINK VDDA 1.8704e-16
Cw43 VBN_SINK VSS 3.82178e-15
Cw44 VBN_SINK xcsa_ld 4.57e-16
Cw45 VBN_SINK xcsa_ldm 5.681e-17
Cw46 VBN_SINK xcsa_lg 7.696e-17
Cw47 VBN_SINK xcsa_lgm 4.756e-17
Cw48 VBN_SINK xcsa_nd 7.0661e-16
Cw49 VBN_SINK xcsa_pd 1.6525e-16
Cw50 VBN_SINK xcsa_x 4.25e-18
Cw51 VBP_CAS VBP_KRUM 1.6108e-16
Cw52 VBP_CAS VDDA 3.3769e-16
Cw53 VBP_CAS VSS 7.443e-17
Cw54 VBP_CAS xcsa_ld 1.13e-18
Cw55 VBP_CAS xcsa_lg 2.9857e-16
Cw56 VBP_CAS xcsa_x 8.6465e-16
Cw57 VBP_FOLD VBP_KRUM 5.1866e-16
Cw58 VBP_FOLD VDDA 7.33801e-15
Cw59 VBP_FOLD VREF 1.0268e-16
Cw60 VBP_FOLD VSS 3.4383e-16
Cw61 VBP_FOLD xcsa_kt 5.8417e-16
Cw62 VBP_FOLD xcsa_ld 2.812e-17
Cw63 VBP_FOLD xcsa_lg 9.462e-17
Cw64 VBP_FOLD xcsa_pd 1.3e-18
Cw65 VBP_FOLD xcsa_x 7.5753e-16
Cw66 VBP_KRUM VDDA 1.09681e-14
Cw67 VBP_KRUM VREF 6.591e-17
Cw68 VBP_KRUM VSS 5.2666e-16
Cw69 VBP_KRUM xcsa_kt 1.8786e-16
Cw70 VBP_KRUM xcsa_ld 1.373e-17
Cw71 VBP_KRUM xcsa_lg 8.1356e-16
Cw72 VBP_KRUM xcsa_pd 3.2652e-16
Cw73 VBP_KRUM xcsa_x 3.8083e-16
Cw74 VDDA VREF 1.54153e-15
Cw75 VDDA VSS 3.86595e-15
Cw76 VDDA xcsa_kt 2.7193e-15
Cw77 VDDA xcsa_ld 1.06063e-15
Cw78 VDDA xcsa_ldm 8.08e-18
Cw79 VDDA xcsa_lg 6.18365e-15
Cw80 VDDA xcsa_lgm 9.86e-18
Cw81 VDDA xcsa_nd 7.8e-18
Cw82 VDDA xcsa_pd 4.50653e-15
Cw83 VDDA xcsa_x 4.66807e-15
Cw84 VREF VSS 2.2108e-16
Cw85 VREF xcsa_kt 6.7659e-16
Cw86 VREF xcsa_ld 3.29e-18
Cw87 VREF xcsa_lg 6.891e-17
Cw88 VREF xcsa_pd 1.007e-17
Cw89 VREF xcsa_x 1.439e-17
Cw90 VSS xcsa_kt 4.2182e-16
Cw91 VSS xcsa_ld 3.87483e-14
Cw92 VSS xcsa_ldm 4.3279e-15
Cw93 VSS xcsa_lg 1.41563e-14
Cw94 VSS xcsa_lgm 2.99238e-15
Cw95 VSS xcsa_nd 2.5702e-14
Cw96 VSS xcsa_pd 1.96016e-15
Cw97 VSS xcsa_x 2.5735e-15
Cw98 xcsa_kt xcsa_ld 5.505e-17
Cw99 xcsa_kt xcsa_lg 2.44152e-15
Cw100 xcsa_kt xcsa_pd 4.0878e-16
Cw101 xcsa_kt xcsa_x 1.0053e-16
Cw102 xcsa_ld xcsa_ldm 5.74546e-15
Cw103 xcsa_ld xcsa_lg 1.18467e-14
Cw104 xcsa_ld xcsa_lgm 7.30685e-15
Cw105 xcsa_ld xcsa_nd 1.97741e-15
Cw106 xcsa_ld xcsa_pd 1.0571e-15
Cw107 xcsa_ld xcsa_x 2.7362e-15
Cw108 xcsa_ldm xcsa_lg 6.661e-17
Cw109 xcsa_ldm xcsa_lgm 4.61327e-15
Cw110 xcsa_ldm xcsa_nd 4.34339e-15
Cw111 xcsa_ldm xcsa_pd 2.93497e-15
Cw112 xcsa_ldm xcsa_x 2.342e-17
Cw113 xcsa_lg xcsa_lgm 6.44041e-15
Cw114 xcsa_lg xcsa_nd 6.70509e-15
Cw115 xcsa_lg xcsa_pd 2.4563e-15
Cw116 xcsa_lg xcsa_x 1.2899e-16
Cw117 xcsa_lgm xcsa_nd 1.88094e-15
Cw118 xcsa_lgm xcsa_pd 3.235e-17
Cw119 xcsa_lgm xcsa_x 2.375e-17
Cw120 xcsa_nd xcsa_pd 3.28997e-15
Cw121 xcsa_nd xcsa_x 2.34e-17
Cw122 xcsa_pd xcsa_x 6.651e-17
.ends channel
