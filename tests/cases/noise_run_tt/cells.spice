* The cells of bench noise
* column_bias, extracted by Magic
.subckt column_bias VDDA VSS IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK IREF_DISC IREF_TRIM VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM
X0 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X1 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X2 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X3 VSS IREF_DISC IREF_DISC VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X4 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X5 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X6 VBP_DISC VBP_DISC VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X7 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X8 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X9 VSS IREF_TRIM IREF_TRIM VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X10 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X11 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X12 fold_diode IREF_FOLD VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X13 VBP_FOLD VDDA cap_cmim l=90u w=11u
X14 VBP_CAS VDDA cap_cmim l=60u w=11u
X15 casm casm VDDA VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X16 cas_diode cas_diode casm VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X17 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X18 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X19 VSS IREF_FOLD IREF_FOLD VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X20 VBN_OUT VSS cap_cmim l=60u w=11u
X21 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X22 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X23 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X24 VBP_TRIM IREF_TRIM VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=8u pre_layout=0
X25 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X26 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X27 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X28 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X29 VBN_OUT VDDA out_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X30 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X31 VDDA IREF_OUT IREF_OUT VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X32 cascode_filter_s1 VDDA cas_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X33 VSS IREF_CAS IREF_CAS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X34 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X35 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X36 out_diode IREF_OUT VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X37 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X38 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X39 VBN_SINK IREF_SINK VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X40 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X41 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X42 fold_diode fold_diode VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X43 VBP_KRUM IREF_KRUM VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=20u pre_layout=0
X44 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X45 fold_filter_s2 VDDA fold_diode VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X46 out_diode out_diode VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X47 VBP_TRIM VBP_TRIM VDDA VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X48 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X49 cas_diode IREF_CAS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X50 VDDA VBP_KRUM VBP_KRUM VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X51 VSS IREF_KRUM IREF_KRUM VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X52 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X53 VDDA IREF_SINK IREF_SINK VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X54 VBP_FOLD VDDA fold_filter_s1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X55 VBN_SINK VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X56 fold_filter_s1 VDDA fold_filter_s2 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X57 VBP_KRUM VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X58 VBP_CAS VDDA cascode_filter_s1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X59 VBP_DISC IREF_DISC VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=8u pre_layout=0
Cw0 IREF_CAS IREF_FOLD 5.664e-17
Cw1 IREF_CAS IREF_KRUM 2.0436e-16
Cw2 IREF_CAS IREF_SINK 2.22e-18
Cw3 IREF_CAS VBN_OUT 1.798e-17
Cw4 IREF_CAS VBN_SINK 1.0853e-16
Cw5 IREF_CAS VBP_CAS 1.594e-17
Cw6 IREF_CAS VBP_FOLD 2.342e-17
Cw7 IREF_CAS VBP_KRUM 8.269e-17
Cw8 IREF_CAS VDDA 9.5217e-16
Cw9 IREF_CAS VSS 1.00715e-14
Cw10 IREF_CAS cas_diode 2.5558e-15
Cw11 IREF_CAS cascode_filter_s1 3.455e-17
Cw12 IREF_CAS casm 4.2016e-16
Cw13 IREF_CAS fold_diode 3.186e-17
Cw14 IREF_CAS fold_filter_s1 3.252e-17
Cw15 IREF_CAS fold_filter_s2 3.262e-17
Cw16 IREF_CAS out_diode 3.581e-17
Cw17 IREF_DISC IREF_KRUM 3.0334e-16
Cw18 IREF_DISC IREF_SINK 1.77e-18
Cw19 IREF_DISC IREF_TRIM 2.8415e-16
Cw20 IREF_DISC VBN_OUT 2.2508e-16
Cw21 IREF_DISC VBN_SINK 3.4828e-16
Cw22 IREF_DISC VBP_CAS 4.125e-17
Cw23 IREF_DISC VBP_DISC 1.00484e-14
Cw24 IREF_DISC VBP_FOLD 2.174e-17
Cw25 IREF_DISC VBP_KRUM 1.1034e-16
Cw26 IREF_DISC VBP_TRIM 1.0072e-16
Cw27 IREF_DISC VDDA 1.4852e-15
Cw28 IREF_DISC VSS 1.20874e-14
Cw29 IREF_DISC cas_diode 2.215e-17
Cw30 IREF_DISC cascode_filter_s1 4.39e-17
Cw31 IREF_DISC fold_diode 2.215e-17
Cw32 IREF_DISC fold_filter_s1 4.39e-17
Cw33 IREF_DISC fold_filter_s2 4.401e-17
Cw34 IREF_DISC out_diode 2.215e-17
Cw35 IREF_FOLD IREF_KRUM 1.6128e-16
Cw36 IREF_FOLD IREF_OUT 5.001e-17
Cw37 IREF_FOLD IREF_SINK 2.25e-18
Cw38 IREF_FOLD VBN_OUT 1.283e-17
Cw39 IREF_FOLD VBN_SINK 1.8729e-16
Cw40 IREF_FOLD VBP_CAS 1.247e-17
Cw41 IREF_FOLD VBP_FOLD 1.832e-17
Cw42 IREF_FOLD VBP_KRUM 6.399e-17
Cw43 IREF_FOLD VDDA 6.7613e-16
Cw44 IREF_FOLD VSS 3.77873e-15
Cw45 IREF_FOLD cas_diode 6.81843e-15
Cw46 IREF_FOLD cascode_filter_s1 2.549e-17
Cw47 IREF_FOLD fold_diode 7.4142e-15
Cw48 IREF_FOLD fold_filter_s1 2.549e-17
Cw49 IREF_FOLD fold_filter_s2 2.56e-17
Cw50 IREF_FOLD out_diode 7.637e-17
Cw51 IREF_KRUM IREF_OUT 2.04e-18
Cw52 IREF_KRUM IREF_SINK 3.6681e-16
Cw53 IREF_KRUM IREF_TRIM 1.6066e-16
Cw54 IREF_KRUM VBN_OUT 3.62759e-15
Cw55 IREF_KRUM VBN_SINK 2.0176e-15
Cw56 IREF_KRUM VBP_CAS 4.4313e-16
Cw57 IREF_KRUM VBP_DISC 1.667e-16
Cw58 IREF_KRUM VBP_FOLD 3.8965e-16
Cw59 IREF_KRUM VBP_KRUM 5.72626e-14
Cw60 IREF_KRUM VBP_TRIM 3.0988e-16
Cw61 IREF_KRUM VDDA 3.71789e-15
Cw62 IREF_KRUM VSS 1.0944e-13
Cw63 IREF_KRUM cas_diode 3.6685e-16
Cw64 IREF_KRUM cascode_filter_s1 1.9272e-16
Cw65 IREF_KRUM casm 5.79e-18
Cw66 IREF_KRUM fold_diode 3.963e-16
Cw67 IREF_KRUM fold_filter_s1 3.12915e-15
Cw68 IREF_KRUM fold_filter_s2 1.6095e-16
Cw69 IREF_KRUM out_diode 1.6169e-16
Cw70 IREF_OUT IREF_SINK 2.9918e-16
Cw71 IREF_OUT VBN_SINK 1.2636e-16
Cw72 IREF_OUT VBP_CAS 1.76e-18
Cw73 IREF_OUT VBP_FOLD 9.48e-18
Cw74 IREF_OUT VBP_KRUM 1.9381e-16
Cw75 IREF_OUT VDDA 7.77857e-15
Cw76 IREF_OUT VSS 4.058e-17
Cw77 IREF_OUT cas_diode 1.2863e-16
Cw78 IREF_OUT casm 2.6612e-16
Cw79 IREF_OUT fold_diode 5.637e-17
Cw80 IREF_OUT fold_filter_s2 1.906e-17
Cw81 IREF_OUT out_diode 1.22252e-15
Cw82 IREF_SINK IREF_TRIM 3.63e-18
Cw83 IREF_SINK VBN_OUT 1.2399e-16
Cw84 IREF_SINK VBN_SINK 5.73794e-14
Cw85 IREF_SINK VBP_CAS 1.7832e-16
Cw86 IREF_SINK VBP_DISC 3.1401e-16
Cw87 IREF_SINK VBP_FOLD 1.1399e-16
Cw88 IREF_SINK VBP_KRUM 1.55489e-15
Cw89 IREF_SINK VBP_TRIM 4.9639e-16
Cw90 IREF_SINK VDDA 1.1492e-13
Cw91 IREF_SINK VSS 2.0613e-15
Cw92 IREF_SINK cas_diode 1.7253e-16
Cw93 IREF_SINK cascode_filter_s1 1.47e-18
Cw94 IREF_SINK casm 3.1145e-16
Cw95 IREF_SINK fold_diode 2.3942e-16
Cw96 IREF_SINK fold_filter_s1 1.82e-18
Cw97 IREF_SINK fold_filter_s2 1.77e-18
Cw98 IREF_SINK out_diode 2.5569e-16
Cw99 IREF_TRIM VBN_OUT 5.802e-17
Cw100 IREF_TRIM VBN_SINK 7.2492e-16
Cw101 IREF_TRIM VBP_CAS 4.646e-17
Cw102 IREF_TRIM VBP_DISC 6.59133e-15
Cw103 IREF_TRIM VBP_FOLD 1.247e-17
Cw104 IREF_TRIM VBP_KRUM 6.399e-17
Cw105 IREF_TRIM VBP_TRIM 1.0956e-14
Cw106 IREF_TRIM VDDA 4.5019e-16
Cw107 IREF_TRIM VSS 1.11677e-14
Cw108 IREF_TRIM cas_diode 1.288e-17
Cw109 IREF_TRIM cascode_filter_s1 2.536e-17
Cw110 IREF_TRIM fold_diode 1.288e-17
Cw111 IREF_TRIM fold_filter_s1 2.536e-17
Cw112 IREF_TRIM fold_filter_s2 2.546e-17
Cw113 IREF_TRIM out_diode 1.288e-17
Cw114 VBN_OUT VBN_SINK 1.69438e-15
Cw115 VBN_OUT VBP_CAS 1.51585e-15
Cw116 VBN_OUT VBP_DISC 4.00682e-15
Cw117 VBN_OUT VBP_FOLD 2.3427e-16
Cw118 VBN_OUT VBP_KRUM 3.77431e-15
Cw119 VBN_OUT VBP_TRIM 3.03132e-15
Cw120 VBN_OUT VDDA 5.54965e-15
Cw121 VBN_OUT VSS 7.97245e-15
Cw122 VBN_OUT cas_diode 3.839e-17
Cw123 VBN_OUT cascode_filter_s1 5.184e-17
Cw124 VBN_OUT fold_diode 4.5e-17
Cw125 VBN_OUT fold_filter_s1 5.142e-17
Cw126 VBN_OUT fold_filter_s2 5.156e-17
Cw127 VBN_OUT out_diode 8.8556e-15
Cw128 VBN_SINK VBP_CAS 5.21486e-15
Cw129 VBN_SINK VBP_DISC 8.9608e-16
Cw130 VBN_SINK VBP_FOLD 3.68966e-15
Cw131 VBN_SINK VBP_KRUM 1.57636e-15
Cw132 VBN_SINK VBP_TRIM 1.37187e-15
Cw133 VBN_SINK VDDA 1.53486e-14
Cw134 VBN_SINK VSS 6.06069e-14
Cw135 VBN_SINK cas_diode 2.4498e-16
Cw136 VBN_SINK cascode_filter_s1 1.9842e-16
Cw137 VBN_SINK casm 1.1649e-16
Cw138 VBN_SINK fold_diode 1.3042e-15
Cw139 VBN_SINK fold_filter_s1 1.8976e-16
Cw140 VBN_SINK fold_filter_s2 4.87338e-15
Cw141 VBN_SINK out_diode 2.05153e-15
Cw142 VBP_CAS VBP_DISC 2.2258e-16
Cw143 VBP_CAS VBP_FOLD 1.46996e-15
Cw144 VBP_CAS VBP_KRUM 2.2208e-16
Cw145 VBP_CAS VBP_TRIM 3.0071e-16
Cw146 VBP_CAS VDDA 7.45168e-15
Cw147 VBP_CAS VSS 2.64216e-15
Cw148 VBP_CAS cas_diode 3.613e-17
Cw149 VBP_CAS cascode_filter_s1 8.8571e-15
Cw150 VBP_CAS fold_diode 4.713e-17
Cw151 VBP_CAS fold_filter_s1 5.744e-17
Cw152 VBP_CAS fold_filter_s2 5.791e-17
Cw153 VBP_CAS out_diode 2.512e-17
Cw154 VBP_DISC VBP_FOLD 1.247e-17
Cw155 VBP_DISC VBP_KRUM 8.616e-17
Cw156 VBP_DISC VBP_TRIM 7.04e-17
Cw157 VBP_DISC VDDA 7.25707e-15
Cw158 VBP_DISC VSS 1.52094e-15
Cw159 VBP_DISC cas_diode 1.288e-17
Cw160 VBP_DISC cascode_filter_s1 2.536e-17
Cw161 VBP_DISC fold_diode 1.288e-17
Cw162 VBP_DISC fold_filter_s1 2.536e-17
Cw163 VBP_DISC fold_filter_s2 2.546e-17
Cw164 VBP_DISC out_diode 1.288e-17
Cw165 VBP_FOLD VBP_KRUM 2.0993e-16
Cw166 VBP_FOLD VBP_TRIM 2.149e-17
Cw167 VBP_FOLD VDDA 7.755e-15
Cw168 VBP_FOLD VSS 9.31297e-15
Cw169 VBP_FOLD cas_diode 4.3e-17
Cw170 VBP_FOLD cascode_filter_s1 2.548e-17
Cw171 VBP_FOLD casm 1.146e-17
Cw172 VBP_FOLD fold_diode 4.575e-17
Cw173 VBP_FOLD fold_filter_s1 8.83609e-15
Cw174 VBP_FOLD fold_filter_s2 2.179e-17
Cw175 VBP_FOLD out_diode 2.368e-17
Cw176 VBP_KRUM VBP_TRIM 2.9414e-16
Cw177 VBP_KRUM VDDA 3.0942e-14
Cw178 VBP_KRUM VSS 9.57367e-15
Cw179 VBP_KRUM cas_diode 1.5013e-16
Cw180 VBP_KRUM cascode_filter_s1 7.55e-17
Cw181 VBP_KRUM casm 2.3557e-16
Cw182 VBP_KRUM fold_diode 2.0253e-16
Cw183 VBP_KRUM fold_filter_s1 6.419e-17
Cw184 VBP_KRUM fold_filter_s2 7.608e-17
Cw185 VBP_KRUM out_diode 1.21736e-15
Cw186 VBP_TRIM VDDA 9.00719e-15
Cw187 VBP_TRIM VSS 3.52615e-15
Cw188 VBP_TRIM cas_diode 2.204e-17
Cw189 VBP_TRIM cascode_filter_s1 4.352e-17
Cw190 VBP_TRIM fold_diode 2.19e-17
Cw191 VBP_TRIM fold_filter_s1 4.338e-17
Cw192 VBP_TRIM fold_filter_s2 4.349e-17
Cw193 VBP_TRIM out_diode 2.204e-17
Cw194 VDDA VSS 8.00195e-14
Cw195 VDDA cas_diode 1.46937e-14
Cw196 VDDA cascode_filter_s1 8.67831e-15
Cw197 VDDA casm 8.00517e-15
Cw198 VDDA fold_diode 1.8579e-14
Cw199 VDDA fold_filter_s1 4.62747e-15
Cw200 VDDA fold_filter_s2 4.72703e-15
Cw201 VDDA out_diode 5.08574e-15
Cw202 VSS cas_diode 8.50803e-15
Cw203 VSS cascode_filter_s1 2.11441e-15
Cw204 VSS casm 5.6447e-16
Cw205 VSS fold_diode 1.52065e-15
Cw206 VSS fold_filter_s1 1.43466e-15
Cw207 VSS fold_filter_s2 4.19142e-15
Cw208 VSS out_diode 9.74467e-15
Cw209 cas_diode cascode_filter_s1 8.86618e-15
Cw210 cas_diode casm 4.41084e-15
Cw211 cas_diode fold_diode 5.6579e-16
Cw212 cas_diode fold_filter_s1 7.022e-17
Cw213 cas_diode fold_filter_s2 5.844e-17
Cw214 cas_diode out_diode 4.425e-17
Cw215 cascode_filter_s1 casm 4.054e-17
Cw216 cascode_filter_s1 fold_diode 1.9336e-16
Cw217 cascode_filter_s1 fold_filter_s1 4.07609e-15
Cw218 cascode_filter_s1 fold_filter_s2 3.525e-17
Cw219 cascode_filter_s1 out_diode 3.28e-17
Cw220 casm fold_diode 4.594e-17
Cw221 casm fold_filter_s1 1.11e-17
Cw222 casm out_diode 1.304e-17
Cw223 fold_diode fold_filter_s1 4.1456e-15
Cw224 fold_diode fold_filter_s2 8.86654e-15
Cw225 fold_diode out_diode 4.899e-17
Cw226 fold_filter_s1 fold_filter_s2 8.84057e-15
Cw227 fold_filter_s1 out_diode 2.542e-17
Cw228 fold_filter_s2 out_diode 4.61349e-15
.ends column_bias

* channel, extracted by Magic
.subckt channel VDDA VSS IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN TRIM3 TRIM2 TRIM1 TRIM0 HIT
X0 xdisc_gain VBP_DISC VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 VDDA VBP_KRUM xcsa_kt VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X2 xtrim_trim_so VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X3 VDDA VBP_TRIM xtrim_trim_so VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X4 pre_out OUT xdisc_dt VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X5 pre_vth VTH xdisc_dt VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X6 xcsa_lg VBP_KRUM VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X7 VDDA VBP_TRIM xtrim_trim_s2 VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X8 xtrim_trim_s3 TRIM3 pre_out VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X9 xtrim_trim_s0 TRIM0 pre_out VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X10 HIT xdisc_gain VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X11 xcsa_lg VSS cap_cmim l=16u w=16u
X12 xinj_inj_plate xinj_inj_en_b VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X13 xinj_inj_en_b INJ_EN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 xcsa_kt VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X15 xtrim_trim_s1 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X16 xtrim_trim_so VBP_TRIM VDDA VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X17 VSS pre_vth xdisc_gain VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X18 VDDA VBP_FOLD xcsa_x VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X19 xtrim_trim_s2 TRIM2 pre_out VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X20 VDDA VBP_TRIM xtrim_trim_so VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X21 xtrim_trim_so VDDA pre_vth VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X22 xinj_inj_plate INJ_EN VCAL VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X23 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X24 VDDA VBP_TRIM xtrim_trim_s2 VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X25 xtrim_trim_s2 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X26 xtrim_trim_s3 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X27 xdisc_gain pre_vth VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X28 xcsa_lg xcsa_ld xcsa_lgm VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X29 VDDA VBP_TRIM xtrim_trim_s3 VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X30 pre_vth pre_out VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X31 VDDA VBP_DISC xdisc_dt VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X32 VSS xdisc_dt VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=50.3045p ps=0.32337m w=4u l=4u pre_layout=0
X33 xcsa_x VBP_FOLD VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X34 IN VBN_SINK VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u pre_layout=0
X35 xcsa_lgm xcsa_ld VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X36 VDDA VBP_TRIM xtrim_trim_so VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X37 VDDA VBP_KRUM xcsa_kt VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X38 VDDA VBP_TRIM xtrim_trim_s3 VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X39 xdisc_dt VTH pre_vth VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.3u pre_layout=0
X40 xdisc_dt OUT pre_out VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X41 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X42 xcsa_ld xcsa_ld xcsa_ldm VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X43 xcsa_pd xcsa_lg xcsa_nd VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X44 VDDA VBP_TRIM xtrim_trim_s3 VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X45 VDDA xcsa_pd xcsa_pd VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=8u pre_layout=0
X46 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X47 xtrim_trim_s3 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X48 VSS pre_out pre_out VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X49 xtrim_trim_s3 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X50 HIT xdisc_gain xdisc_hit_limit VDDA sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X51 OUT VBN_OUT VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X52 xcsa_nd xcsa_nd VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X53 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X54 VSS IN xcsa_x VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X55 xtrim_trim_s3 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X56 VDDA VBP_FOLD xcsa_x VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X57 xcsa_kt VBP_KRUM VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=5u pre_layout=0
X58 xtrim_trim_so VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X59 xcsa_x IN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X60 IN xinj_inj_plate cap_cmim l=2u w=2u
X61 xtrim_trim_so VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X62 xcsa_ld OUT xcsa_kt VDDA sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=3.35u pre_layout=0
X63 xcsa_ldm xcsa_ld VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u pre_layout=0
X64 xtrim_trim_s1 TRIM1 pre_out VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X65 xdisc_hit_limit VBP_DISC VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X66 IN VREF xcsa_kt VDDA sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=3.35u pre_layout=0
X67 VDDA VBP_TRIM xtrim_trim_s1 VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X68 xinj_inj_plate xinj_inj_en_b VCAL VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X69 VDDA VBP_KRUM xcsa_lg VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X70 OUT IN cap_cmim l=1.8u w=1.8u
X71 xinj_inj_en_b INJ_EN VDDA VDDA sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X72 xcsa_x VBP_FOLD VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X73 xtrim_trim_s2 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X74 xtrim_trim_s0 VBP_TRIM VDDA VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X75 VDDA VBP_TRIM xtrim_trim_s3 VDDA sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X76 xdisc_dt VBP_DISC VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X77 VDDA VBP_DISC xdisc_hit_limit VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X78 OUT VBP_CAS xcsa_x VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X79 IN xcsa_pd VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=8u pre_layout=0
Cw0 HIT INJ_EN 9.89e-18
Cw1 HIT VBP_DISC 4.85e-17
Cw2 HIT VCAL 1.09e-17
Cw3 HIT VDDA 2.0228e-16
Cw4 HIT VSS 1.30552e-15
Cw5 HIT VTH 1.13e-18
Cw6 HIT pre_out 3.258e-17
Cw7 HIT pre_vth 4.608e-17
Cw8 HIT xdisc_dt 3.16882e-15
Cw9 HIT xdisc_gain 4.57355e-15
Cw10 HIT xdisc_hit_limit 1.24163e-15
Cw11 HIT xinj_inj_plate 4.56e-18
Cw12 IN INJ_EN 9.815e-17
Cw13 IN OUT 4.1562e-16
Cw14 IN VBN_OUT 3.4025e-16
Cw15 IN VBN_SINK 2.8934e-16
Cw16 IN VBP_FOLD 4.91e-18
Cw17 IN VBP_KRUM 4.686e-17
Cw18 IN VCAL 2.54e-18
Cw19 IN VDDA 8.7646e-16
Cw20 IN VREF 3.2926e-16
Cw21 IN VSS 5.83272e-15
Cw22 IN xcsa_kt 9.333e-17
Cw23 IN xcsa_ld 2.1907e-16
Cw24 IN xcsa_ldm 2.1828e-16
Cw25 IN xcsa_lg 3.3488e-16
Cw26 IN xcsa_lgm 9.676e-17
Cw27 IN xcsa_nd 1.23851e-15
Cw28 IN xcsa_pd 1.7779e-16
Cw29 IN xcsa_x 7.1878e-16
Cw30 IN xinj_inj_en_b 7.699e-17
Cw31 IN xinj_inj_plate 2.7248e-16
Cw32 INJ_EN VBP_KRUM 1.93e-18
Cw33 INJ_EN VCAL 6.5879e-16
Cw34 INJ_EN VDDA 8.2249e-16
Cw35 INJ_EN VSS 2.20847e-15
Cw36 INJ_EN xdisc_gain 1.51e-18
Cw37 INJ_EN xdisc_hit_limit 3.12e-18
Cw38 INJ_EN xinj_inj_en_b 6.5921e-16
Cw39 INJ_EN xinj_inj_plate 1.45485e-15
Cw40 OUT VBN_OUT 3.2332e-16
Cw41 OUT VBN_SINK 1.565e-17
Cw42 OUT VBP_CAS 2.9324e-16
Cw43 OUT VBP_DISC 1.81e-18
Cw44 OUT VBP_FOLD 1.801e-17
Cw45 OUT VBP_KRUM 1.2532e-16
Cw46 OUT VDDA 1.74487e-15
Cw47 OUT VREF 1.3977e-16
Cw48 OUT VSS 1.79532e-15
Cw49 OUT VTH 7.4768e-16
Cw50 OUT pre_out 8.076e-17
Cw51 OUT pre_vth 2.68e-18
Cw52 OUT xcsa_kt 7.8002e-16
Cw53 OUT xcsa_ld 4.8906e-16
Cw54 OUT xcsa_ldm 3.93e-17
Cw55 OUT xcsa_lg 6.0215e-16
Cw56 OUT xcsa_lgm 5.389e-17
Cw57 OUT xcsa_nd 2.705e-17
Cw58 OUT xcsa_pd 9.2e-18
Cw59 OUT xcsa_x 1.02224e-15
Cw60 OUT xdisc_dt 1.1755e-16
Cw61 TRIM0 TRIM1 3.266e-17
Cw62 TRIM0 VBP_TRIM 3.111e-17
Cw63 TRIM0 VDDA 2.1593e-16
Cw64 TRIM0 VSS 4.9742e-16
Cw65 TRIM0 pre_out 3.3595e-16
Cw66 TRIM0 pre_vth 5.37e-18
Cw67 TRIM0 xtrim_trim_s0 5.0447e-16
Cw68 TRIM0 xtrim_trim_s1 2.0375e-16
Cw69 TRIM0 xtrim_trim_s2 2.3e-18
Cw70 TRIM0 xtrim_trim_so 4.097e-17
Cw71 TRIM1 TRIM2 1.735e-17
Cw72 TRIM1 VBP_TRIM 1.9707e-16
Cw73 TRIM1 VDDA 5.089e-17
Cw74 TRIM1 VSS 5.9014e-16
Cw75 TRIM1 pre_out 3.1896e-16
Cw76 TRIM1 xtrim_trim_s1 8.8813e-16
Cw77 TRIM1 xtrim_trim_s3 1.615e-17
Cw78 TRIM1 xtrim_trim_so 3.193e-17
Cw79 TRIM2 TRIM3 3.253e-17
Cw80 TRIM2 VBP_TRIM 2.089e-17
Cw81 TRIM2 VDDA 1.7617e-16
Cw82 TRIM2 VSS 4.8797e-16
Cw83 TRIM2 pre_out 3.1026e-16
Cw84 TRIM2 pre_vth 4.06e-18
Cw85 TRIM2 xdisc_gain 1.18e-18
Cw86 TRIM2 xtrim_trim_s1 2.99e-18
Cw87 TRIM2 xtrim_trim_s2 9.7637e-16
Cw88 TRIM2 xtrim_trim_s3 1.9716e-16
Cw89 TRIM3 VBP_TRIM 3.835e-17
Cw90 TRIM3 VDDA 4.089e-17
Cw91 TRIM3 VSS 7.1378e-16
Cw92 TRIM3 pre_out 3.0907e-16
Cw93 TRIM3 xdisc_gain 2.83e-18
Cw94 TRIM3 xtrim_trim_s3 8.0066e-16
Cw95 VBN_OUT VBN_SINK 2.572e-17
Cw96 VBN_OUT VDDA 1.992e-17
Cw97 VBN_OUT VREF 9.9e-18
Cw98 VBN_OUT VSS 1.817e-15
Cw99 VBN_OUT xcsa_kt 1.74e-17
Cw100 VBN_OUT xcsa_ld 5.054e-17
Cw101 VBN_OUT xcsa_ldm 5.918e-17
Cw102 VBN_OUT xcsa_lg 2.11e-17
Cw103 VBN_OUT xcsa_lgm 1.746e-17
Cw104 VBN_OUT xcsa_nd 1.495e-17
Cw105 VBN_OUT xcsa_x 2.3843e-16
Cw106 VBN_SINK VBP_FOLD 2.49e-18
Cw107 VBN_SINK VDDA 1.38663e-15
Cw108 VBN_SINK VSS 3.737e-15
Cw109 VBN_SINK xcsa_ld 4.5505e-16
Cw110 VBN_SINK xcsa_ldm 5.05e-17
Cw111 VBN_SINK xcsa_lg 6.178e-17
Cw112 VBN_SINK xcsa_lgm 4.624e-17
Cw113 VBN_SINK xcsa_nd 5.112e-17
Cw114 VBN_SINK xcsa_pd 2.3257e-16
Cw115 VBN_SINK xcsa_x 1.37e-18
Cw116 VBP_CAS VBP_KRUM 1.6108e-16
Cw117 VBP_CAS VDDA 3.4676e-16
Cw118 VBP_CAS VSS 8.42e-17
Cw119 VBP_CAS xcsa_kt 1.288e-17
Cw120 VBP_CAS xcsa_lg 7.375e-17
Cw121 VBP_CAS xcsa_x 7.8588e-16
Cw122 VBP_DISC VBP_FOLD 2.82e-17
Cw123 VBP_DISC VBP_KRUM 5.77e-18
Cw124 VBP_DISC VDDA 7.05767e-15
Cw125 VBP_DISC VSS 3.94125e-15
Cw126 VBP_DISC VTH 4.219e-17
Cw127 VBP_DISC pre_out 4.137e-17
Cw128 VBP_DISC pre_vth 1.8839e-16
Cw129 VBP_DISC xcsa_lg 3.18e-18
Cw130 VBP_DISC xdisc_dt 2.772e-16
Cw131 VBP_DISC xdisc_gain 4.11033e-15
Cw132 VBP_DISC xdisc_hit_limit 2.4657e-16
Cw133 VBP_FOLD VBP_KRUM 5.0333e-16
Cw134 VBP_FOLD VDDA 9.10659e-15
Cw135 VBP_FOLD VSS 2.6999e-16
Cw136 VBP_FOLD xcsa_kt 1.388e-16
Cw137 VBP_FOLD xcsa_ld 1.743e-16
Cw138 VBP_FOLD xcsa_lg 7.629e-17
Cw139 VBP_FOLD xcsa_pd 4.4884e-16
Cw140 VBP_FOLD xcsa_x 8.2649e-16
Cw141 VBP_FOLD xdisc_gain 3.9e-18
Cw142 VBP_KRUM VDDA 1.0975e-14
Cw143 VBP_KRUM VREF 6.557e-17
Cw144 VBP_KRUM VSS 5.0388e-16
Cw145 VBP_KRUM VTH 5.27e-18
Cw146 VBP_KRUM xcsa_kt 1.9572e-16
Cw147 VBP_KRUM xcsa_ld 1.7638e-16
Cw148 VBP_KRUM xcsa_lg 7.8885e-16
Cw149 VBP_KRUM xcsa_pd 3.2642e-16
Cw150 VBP_KRUM xcsa_x 7.2167e-16
Cw151 VBP_KRUM xdisc_dt 1.09e-18
Cw152 VBP_KRUM xinj_inj_en_b 2.14e-18
Cw153 VBP_KRUM xinj_inj_plate 1.18e-18
Cw154 VBP_TRIM VDDA 4.02921e-14
Cw155 VBP_TRIM VSS 3.28371e-15
Cw156 VBP_TRIM pre_out 1.9e-17
Cw157 VBP_TRIM pre_vth 4.19e-18
Cw158 VBP_TRIM xtrim_trim_s0 6.2291e-16
Cw159 VBP_TRIM xtrim_trim_s1 1.23015e-15
Cw160 VBP_TRIM xtrim_trim_s2 1.006e-15
Cw161 VBP_TRIM xtrim_trim_s3 3.29719e-15
Cw162 VBP_TRIM xtrim_trim_so 4.57069e-15
Cw163 VCAL VDDA 5.1024e-16
Cw164 VCAL VSS 2.7185e-16
Cw165 VCAL xdisc_gain 1.49e-18
Cw166 VCAL xinj_inj_en_b 3.8994e-16
Cw167 VCAL xinj_inj_plate 1.0755e-15
Cw168 VDDA VREF 9.0232e-16
Cw169 VDDA VSS 2.75559e-14
Cw170 VDDA VTH 9.4397e-16
Cw171 VDDA pre_out 2.54922e-15
Cw172 VDDA pre_vth 9.3712e-16
Cw173 VDDA xcsa_kt 7.5786e-16
Cw174 VDDA xcsa_ld 1.03446e-15
Cw175 VDDA xcsa_ldm 5.31044e-15
Cw176 VDDA xcsa_lg 5.96298e-15
Cw177 VDDA xcsa_lgm 3.6654e-16
Cw178 VDDA xcsa_nd 3.586e-17
Cw179 VDDA xcsa_pd 5.11968e-15
Cw180 VDDA xcsa_x 2.53049e-15
Cw181 VDDA xdisc_dt 8.6721e-16
Cw182 VDDA xdisc_gain 9.5302e-16
Cw183 VDDA xdisc_hit_limit 7.9443e-16
Cw184 VDDA xinj_inj_en_b 2.0342e-15
Cw185 VDDA xinj_inj_plate 9.7595e-16
Cw186 VDDA xtrim_trim_s0 4.79359e-15
Cw187 VDDA xtrim_trim_s1 1.58037e-15
Cw188 VDDA xtrim_trim_s2 3.21352e-15
Cw189 VDDA xtrim_trim_s3 6.85191e-15
Cw190 VDDA xtrim_trim_so 5.9621e-15
Cw191 VREF VSS 2.7055e-16
Cw192 VREF xcsa_kt 3.9809e-16
Cw193 VREF xcsa_ld 4.39e-18
Cw194 VREF xcsa_lg 8.78e-17
Cw195 VREF xcsa_pd 9.92e-18
Cw196 VREF xcsa_x 2.0125e-16
Cw197 VSS VTH 7.714e-17
Cw198 VSS pre_out 4.66552e-15
Cw199 VSS pre_vth 2.28221e-15
Cw200 VSS xcsa_kt 5.4018e-16
Cw201 VSS xcsa_ld 3.97977e-14
Cw202 VSS xcsa_ldm 4.81289e-15
Cw203 VSS xcsa_lg 1.40196e-14
Cw204 VSS xcsa_lgm 3.32578e-15
Cw205 VSS xcsa_nd 3.0652e-14
Cw206 VSS xcsa_pd 2.01499e-15
Cw207 VSS xcsa_x 2.13702e-15
Cw208 VSS xdisc_dt 4.41919e-15
Cw209 VSS xdisc_gain 2.23837e-15
Cw210 VSS xdisc_hit_limit 7.1157e-16
Cw211 VSS xinj_inj_en_b 1.80012e-15
Cw212 VSS xinj_inj_plate 1.41667e-15
Cw213 VSS xtrim_trim_s0 1.16964e-15
Cw214 VSS xtrim_trim_s1 3.5496e-16
Cw215 VSS xtrim_trim_s2 2.113e-16
Cw216 VSS xtrim_trim_s3 2.3933e-16
Cw217 VSS xtrim_trim_so 2.2466e-16
Cw218 VTH pre_out 3.5063e-16
Cw219 VTH pre_vth 1.0297e-16
Cw220 VTH xcsa_lg 1.12e-18
Cw221 VTH xdisc_dt 1.02252e-15
Cw222 pre_out pre_vth 1.16315e-15
Cw223 pre_out xdisc_dt 8.7388e-16
Cw224 pre_out xdisc_gain 4.949e-17
Cw225 pre_out xtrim_trim_s0 4.2006e-16
Cw226 pre_out xtrim_trim_s1 4.147e-16
Cw227 pre_out xtrim_trim_s2 3.7934e-16
Cw228 pre_out xtrim_trim_s3 4.0188e-16
Cw229 pre_out xtrim_trim_so 2.38e-18
Cw230 pre_vth xdisc_dt 9.1877e-16
Cw231 pre_vth xdisc_gain 6.7368e-16
Cw232 pre_vth xtrim_trim_s0 1.7391e-16
Cw233 pre_vth xtrim_trim_so 3.8866e-16
Cw234 xcsa_kt xcsa_ld 2.52388e-15
Cw235 xcsa_kt xcsa_ldm 1.07e-18
Cw236 xcsa_kt xcsa_lg 2.4749e-15
Cw237 xcsa_kt xcsa_lgm 1.65e-18
Cw238 xcsa_kt xcsa_pd 1.15759e-15
Cw239 xcsa_kt xcsa_x 2.29642e-15
Cw240 xcsa_ld xcsa_ldm 5.95929e-15
Cw241 xcsa_ld xcsa_lg 1.36424e-14
Cw242 xcsa_ld xcsa_lgm 6.16148e-15
Cw243 xcsa_ld xcsa_nd 1.89331e-15
Cw244 xcsa_ld xcsa_pd 1.41319e-15
Cw245 xcsa_ld xcsa_x 2.6833e-16
Cw246 xcsa_ldm xcsa_lg 6.701e-17
Cw247 xcsa_ldm xcsa_lgm 5.318e-15
Cw248 xcsa_ldm xcsa_nd 1.158e-16
Cw249 xcsa_ldm xcsa_pd 3.1975e-15
Cw250 xcsa_ldm xcsa_x 2.344e-17
Cw251 xcsa_lg xcsa_lgm 7.66367e-15
Cw252 xcsa_lg xcsa_nd 6.77146e-15
Cw253 xcsa_lg xcsa_pd 2.45898e-15
Cw254 xcsa_lg xcsa_x 1.0475e-16
Cw255 xcsa_lgm xcsa_nd 1.95974e-15
Cw256 xcsa_lgm xcsa_pd 3.421e-17
Cw257 xcsa_lgm xcsa_x 2.282e-17
Cw258 xcsa_nd xcsa_pd 3.37493e-15
Cw259 xcsa_nd xcsa_x 2.34e-17
Cw260 xcsa_pd xcsa_x 1.713e-17
Cw261 xdisc_dt xdisc_gain 5.737e-17
Cw262 xdisc_dt xdisc_hit_limit 1.4318e-16
Cw263 xdisc_gain xdisc_hit_limit 2.03057e-15
Cw264 xdisc_gain xinj_inj_plate 1.35e-18
Cw265 xdisc_hit_limit xinj_inj_plate 1.28e-18
Cw266 xinj_inj_en_b xinj_inj_plate 1.31183e-15
Cw267 xtrim_trim_s0 xtrim_trim_s1 1.075e-17
Cw268 xtrim_trim_s0 xtrim_trim_s3 1.08e-18
Cw269 xtrim_trim_s0 xtrim_trim_so 8.733e-17
Cw270 xtrim_trim_s1 xtrim_trim_s2 8.72e-18
Cw271 xtrim_trim_s1 xtrim_trim_s3 4.275e-17
Cw272 xtrim_trim_s1 xtrim_trim_so 1.44009e-15
Cw273 xtrim_trim_s2 xtrim_trim_s3 4.4137e-16
Cw274 xtrim_trim_s2 xtrim_trim_so 8.391e-17
Cw275 xtrim_trim_s3 xtrim_trim_so 2.422e-17
.ends channel
