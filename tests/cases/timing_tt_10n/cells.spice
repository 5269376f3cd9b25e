* The cells of bench buf_timing
* stscl_bias, extracted by Magic
.subckt stscl_bias IREF VSWREF VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 VBP oag VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X1 VDD VBPL VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=47.7979p ps=0.35344m w=5u l=5u pre_layout=0
X2 nk VBN0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 IREF VDD csn VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 VBN VBN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 csc VBN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X6 oak oak VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X7 VBN0 VBN0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 csg VBN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X9 repk VBPL VDD repk sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X10 oag oag VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X11 VBPL oak VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X12 VBP VSWREF tg VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X13 repk VBN0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 nk VBN0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X15 pb pb VDD VDD sg13_lv_pmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=2u pre_layout=0
X16 nk pb VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X17 VBN0 csc nk VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X18 oag repg tg VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X19 csn VBN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X20 VSS VBN0 nk VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X21 repg VDD csg VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X22 nk VBN0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X23 tg VBN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X24 repg VBP VDD repg sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X25 tk VBN0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X26 VSS VBN0 nk VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X27 oak repk tk VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X28 VBPL VSWREF tk VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X29 VBN csn IREF VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X30 IREF VBN IREF VDD sg13_lv_pmos ad=0.34p pd=2.68u as=2.7528p ps=32.26u w=1u l=4u pre_layout=0
X31 nk VBN0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X32 VSS VBN0 nk VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X33 pb VDD csc VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X34 VSS VBN0 nk VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X35 nk VBN0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X36 VDD pb pb VDD sg13_lv_pmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X37 VDD VBP VDD VDD sg13_lv_pmos ad=1.19p pd=7.68u as=0 ps=0 w=3.5u l=3.5u pre_layout=0
X38 VSS VBN0 nk VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
Cw0 CK CKB 3.30471e-15
Cw1 CK IREF 2.1e-18
Cw2 CK VBN 2.855e-17
Cw3 CK VBN0 3.31781e-15
Cw4 CK VBP 1.676e-17
Cw5 CK VBPL 1.272e-17
Cw6 CK VDD 8.023e-17
Cw7 CK VSS 1.3171e-16
Cw8 CK csn 1.79e-18
Cw9 CKB IREF 4.7867e-16
Cw10 CKB VBN 1.3411e-16
Cw11 CKB VBN0 1.587e-17
Cw12 CKB VBP 2.118e-17
Cw13 CKB VBPL 1.602e-17
Cw14 CKB VDD 1.4896e-16
Cw15 CKB VSS 2.5619e-16
Cw16 CKB VSWREF 2.452e-17
Cw17 CKB csn 9.552e-17
Cw18 IREF VBN 2.24107e-15
Cw19 IREF VBN0 1.357e-17
Cw20 IREF VBP 3.983e-16
Cw21 IREF VBPL 2.06e-17
Cw22 IREF VDD 1.25289e-15
Cw23 IREF VSS 7.9696e-16
Cw24 IREF VSWREF 1.42744e-15
Cw25 IREF csn 1.71474e-15
Cw26 VBN VBN0 8.03502e-15
Cw27 VBN VBP 6.785e-17
Cw28 VBN VBPL 8.08212e-15
Cw29 VBN VDD 1.6764e-15
Cw30 VBN VSS 4.63134e-15
Cw31 VBN VSWREF 3.754e-17
Cw32 VBN csc 9.5793e-16
Cw33 VBN csg 5.4402e-16
Cw34 VBN csn 2.75472e-15
Cw35 VBN nk 1.897e-17
Cw36 VBN oag 3.66e-18
Cw37 VBN pb 1.3919e-16
Cw38 VBN repg 1.723e-17
Cw39 VBN repk 1.51e-18
Cw40 VBN tg 5.9371e-16
Cw41 VBN0 VBP 8.362e-17
Cw42 VBN0 VBPL 3.9587e-16
Cw43 VBN0 VDD 5.3077e-15
Cw44 VBN0 VSS 3.25075e-15
Cw45 VBN0 VSWREF 7.542e-17
Cw46 VBN0 csc 6.8454e-16
Cw47 VBN0 csg 1.1525e-16
Cw48 VBN0 csn 3.0908e-16
Cw49 VBN0 nk 2.09659e-15
Cw50 VBN0 oag 1.873e-17
Cw51 VBN0 oak 1.05e-18
Cw52 VBN0 pb 3.799e-17
Cw53 VBN0 repg 3.09e-17
Cw54 VBN0 repk 8.5941e-16
Cw55 VBN0 tg 4.253e-17
Cw56 VBN0 tk 7.8819e-16
Cw57 VBP VBPL 3.43477e-15
Cw58 VBP VDD 2.75598e-15
Cw59 VBP VSS 4.41561e-15
Cw60 VBP VSWREF 1.4013e-15
Cw61 VBP csc 6.9763e-16
Cw62 VBP csg 2.873e-17
Cw63 VBP csn 4.087e-17
Cw64 VBP nk 3.457e-17
Cw65 VBP oag 2.00463e-15
Cw66 VBP oak 5.7795e-16
Cw67 VBP pb 6.187e-17
Cw68 VBP repg 2.56297e-15
Cw69 VBP repk 1.2804e-16
Cw70 VBP tg 9.3101e-16
Cw71 VBP tk 6.46e-18
Cw72 VBPL VDD 6.28034e-15
Cw73 VBPL VSS 4.75922e-15
Cw74 VBPL VSWREF 2.6342e-16
Cw75 VBPL csc 5.47e-17
Cw76 VBPL csg 5.47e-17
Cw77 VBPL csn 4.997e-17
Cw78 VBPL nk 1.2006e-16
Cw79 VBPL oag 3.286e-17
Cw80 VBPL oak 8.9909e-16
Cw81 VBPL pb 2.08e-17
Cw82 VBPL repg 2.6128e-16
Cw83 VBPL repk 5.37977e-15
Cw84 VBPL tg 6.938e-17
Cw85 VBPL tk 3.6395e-16
Cw86 VDD VSS 5.57107e-15
Cw87 VDD VSWREF 2.1468e-16
Cw88 VDD csc 5.8755e-16
Cw89 VDD csg 4.0495e-16
Cw90 VDD csn 4.5306e-16
Cw91 VDD nk 6.9991e-16
Cw92 VDD oag 2.37647e-15
Cw93 VDD oak 2.0156e-15
Cw94 VDD pb 5.03551e-15
Cw95 VDD repg 1.64154e-15
Cw96 VDD repk 8.9481e-16
Cw97 VDD tg 8.073e-17
Cw98 VDD tk 6.8537e-16
Cw99 VSS VSWREF 3.42099e-15
Cw100 VSS csc 9.5405e-16
Cw101 VSS csg 3.9648e-16
Cw102 VSS csn 4.6688e-16
Cw103 VSS nk 1.327e-15
Cw104 VSS oag 8.3017e-16
Cw105 VSS oak 9.7678e-16
Cw106 VSS pb 1.13239e-15
Cw107 VSS repg 1.67783e-15
Cw108 VSS repk 1.64305e-15
Cw109 VSS tg 6.1892e-16
Cw110 VSS tk 5.8084e-16
Cw111 VSWREF csc 2.298e-17
Cw112 VSWREF csn 1.528e-17
Cw113 VSWREF nk 4.011e-17
Cw114 VSWREF oag 7.852e-17
Cw115 VSWREF oak 1.5928e-16
Cw116 VSWREF pb 7.531e-17
Cw117 VSWREF repg 4.623e-17
Cw118 VSWREF repk 1.0473e-16
Cw119 VSWREF tg 7.701e-17
Cw120 VSWREF tk 1.4504e-16
Cw121 csc csg 3.468e-17
Cw122 csc csn 2.58e-18
Cw123 csc nk 1.45611e-15
Cw124 csc oag 1.7506e-16
Cw125 csc pb 7.6991e-16
Cw126 csc tg 1.65e-18
Cw127 csg oag 5.74e-18
Cw128 csg pb 2.97e-18
Cw129 csg repg 6.172e-16
Cw130 csg tg 3.53e-18
Cw131 nk pb 3.68747e-15
Cw132 nk repg 2.97e-18
Cw133 oag repg 1.03824e-15
Cw134 oag tg 8.1736e-16
Cw135 oag tk 1.4e-18
Cw136 oak repg 1.1568e-15
Cw137 oak repk 1.7379e-16
Cw138 oak tg 1.4e-18
Cw139 oak tk 6.5449e-16
Cw140 repg repk 1.0036e-16
Cw141 repg tg 1.07863e-15
Cw142 repg tk 6.4217e-16
Cw143 repk tk 3.2619e-16
Cw144 tg tk 3.22e-18
.ends stscl_bias

* stscl_buf, extracted by Magic
.subckt stscl_buf A A_N Y Y_N VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 cs VBN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 Y A_N cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 VDD VBP Y_N Y_N sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 VDD VBP Y Y sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 Y_N A cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 A A_N 2.886e-17
Cw1 A CKB 1.3993e-16
Cw2 A VBP 1.84e-18
Cw3 A VSS 1.4005e-16
Cw4 A Y 2.78e-18
Cw5 A Y_N 3.717e-17
Cw6 A cs 4.362e-17
Cw7 A_N VDD 1.67e-18
Cw8 A_N VSS 1.8875e-16
Cw9 A_N Y 8.98e-18
Cw10 A_N Y_N 2.56e-18
Cw11 A_N cs 1.284e-17
Cw12 CK CKB 1.65235e-15
Cw13 CK VBN 2.128e-17
Cw14 CK VBN0 1.65235e-15
Cw15 CK VBP 4.16e-18
Cw16 CK VDD 2.415e-17
Cw17 CK VSS 9.776e-17
Cw18 CK Y 3.57e-18
Cw19 CK Y_N 2.645e-17
Cw20 CK cs 3.77e-18
Cw21 CKB VBN 1.868e-17
Cw22 CKB VBP 5.58e-18
Cw23 CKB VDD 3.99e-17
Cw24 CKB VSS 3.4043e-16
Cw25 CKB Y 4.017e-17
Cw26 CKB Y_N 7.011e-17
Cw27 CKB cs 1.935e-17
Cw28 VBN VBN0 1.6747e-15
Cw29 VBN VBP 6.98e-18
Cw30 VBN VBPL 1.65691e-15
Cw31 VBN VDD 2.931e-17
Cw32 VBN VSS 7.297e-16
Cw33 VBN Y_N 9.404e-17
Cw34 VBN cs 4.296e-17
Cw35 VBN0 VBP 4.34e-18
Cw36 VBN0 VDD 2.52e-17
Cw37 VBN0 VSS 9.297e-17
Cw38 VBN0 Y 2.31e-18
Cw39 VBN0 Y_N 4.022e-17
Cw40 VBN0 cs 2.1e-18
Cw41 VBP VBPL 1.6583e-15
Cw42 VBP VDD 5.885e-17
Cw43 VBP VSS 7.8421e-16
Cw44 VBP Y 4.55e-17
Cw45 VBP Y_N 7.405e-17
Cw46 VBPL VDD 2.614e-17
Cw47 VBPL VSS 1.1524e-16
Cw48 VBPL Y_N 3.19e-17
Cw49 VDD VSS 6.5366e-16
Cw50 VDD Y 5.546e-17
Cw51 VDD Y_N 6.231e-17
Cw52 VSS Y 4.1695e-16
Cw53 VSS Y_N 5.0861e-16
Cw54 VSS cs 2.2685e-16
Cw55 Y Y_N 1.5479e-16
Cw56 Y cs 6.751e-17
Cw57 Y_N cs 5.806e-17
.ends stscl_buf

* stscl_nfit, extracted by Magic
.subckt stscl_nfit D G S VDD VSS
X0 D G S VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 D G 1.8315e-16
Cw1 D S 7.933e-17
Cw2 D VDD 1.201e-17
Cw3 D VSS 2.2865e-16
Cw4 G S 4.3395e-16
Cw5 G VDD 7.44e-18
Cw6 G VSS 3.1204e-16
Cw7 S VDD 9.1e-18
Cw8 S VSS 5.0592e-16
Cw9 VDD VSS 5.4719e-16
.ends stscl_nfit
