* The cells of bench delay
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
Cw30 VBN VSS 4.62526e-15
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
Cw44 VBN0 VSS 3.25066e-15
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
Cw59 VBP VSS 4.41063e-15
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
Cw73 VBPL VSS 4.75507e-15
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
Cw99 VSS VSWREF 3.41907e-15
Cw100 VSS csc 9.5405e-16
Cw101 VSS csg 3.9648e-16
Cw102 VSS csn 4.6688e-16
Cw103 VSS nk 1.32701e-15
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

* stscl_fa, extracted by Magic
.subckt stscl_fa A A_N B B_N CI CI_N S S_N CO CO_N VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 si A so VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 CO_N CK cin VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X2 CO CK cip VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 cin CI cx VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 S VBPL VDD S sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X5 cip B_N ca0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 sp CKB VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 CO_N VBPL VDD CO_N sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X8 ctl VBN VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X9 se B_N sc0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X10 si A_N se VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X11 sin A se VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X12 CO_N VBP cpn CO_N sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X13 S_N S xks_cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X14 VSS VBN ctl VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X15 S_N VBPL VDD S_N sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X16 cpn CKB VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X17 S S_N xks_cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X18 CO VBP cp CO sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X19 cip CI_N cx VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X20 ca1 A ct VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X21 S_N VBP spn S_N sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X22 so B_N sc1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X23 so B sc0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X24 spn CKB VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X25 S VBP sp S sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X26 xks_cs VBN0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X27 st CK stl VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X28 ct CK ctl VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X29 cp CKB VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X30 cin B ca1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X31 ca0 A_N ct VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X32 se B sc1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X33 stl VBN VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X34 sin A_N so VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X35 CO CO_N xkc_cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X36 CO_N CO xkc_cs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X37 VSS VBN stl VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X38 xkc_cs VBN0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X39 cx B_N ca1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X40 sc1 CI st VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X41 cx B ca0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X42 sc0 CI_N st VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X43 S_N CK sin VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X44 CO VBPL VDD CO sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X45 S CK si VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A A_N 1.25614e-14
Cw1 A B 4.962e-17
Cw2 A B_N 5.451e-17
Cw3 A CI 3.379e-17
Cw4 A CI_N 3.359e-17
Cw5 A CK 1.30013e-14
Cw6 A CKB 1.3997e-16
Cw7 A CO 3.593e-17
Cw8 A CO_N 3.472e-17
Cw9 A S 3.504e-17
Cw10 A S_N 3.553e-17
Cw11 A VBN 8.642e-17
Cw12 A VBN0 1.7616e-16
Cw13 A VBP 4.77e-18
Cw14 A VBPL 6.53e-17
Cw15 A VDD 2.24e-18
Cw16 A VSS 8.5292e-16
Cw17 A ca0 3.345e-17
Cw18 A ca1 2.6298e-16
Cw19 A cin 6.793e-17
Cw20 A cip 3.29e-17
Cw21 A cpn 2.39e-18
Cw22 A ct 1.3603e-16
Cw23 A ctl 1.5269e-16
Cw24 A cx 4.421e-17
Cw25 A sc0 3.32e-17
Cw26 A sc1 3.378e-17
Cw27 A se 2.8908e-16
Cw28 A si 2.5808e-16
Cw29 A sin 2.6159e-16
Cw30 A so 2.8826e-16
Cw31 A st 3.759e-17
Cw32 A stl 4.316e-17
Cw33 A xkc_cs 3.687e-17
Cw34 A xks_cs 3.741e-17
Cw35 A_N B 1.2055e-14
Cw36 A_N B_N 4.968e-17
Cw37 A_N CI 3.808e-17
Cw38 A_N CI_N 3.562e-17
Cw39 A_N CK 6.656e-17
Cw40 A_N CKB 2.522e-17
Cw41 A_N CO 3.702e-17
Cw42 A_N CO_N 3.656e-17
Cw43 A_N S 3.818e-17
Cw44 A_N S_N 3.669e-17
Cw45 A_N VBN 7.468e-17
Cw46 A_N VBN0 4.784e-17
Cw47 A_N VBPL 9.269e-17
Cw48 A_N VDD 1.95e-18
Cw49 A_N VSS 9.0362e-16
Cw50 A_N ca0 3.3392e-16
Cw51 A_N ca1 6.911e-17
Cw52 A_N cin 9.58e-18
Cw53 A_N cip 5.2e-17
Cw54 A_N cpn 4.76e-18
Cw55 A_N ct 2.583e-16
Cw56 A_N ctl 1.53e-18
Cw57 A_N cx 4.889e-17
Cw58 A_N sc0 3.331e-17
Cw59 A_N sc1 4.877e-17
Cw60 A_N se 1.4068e-16
Cw61 A_N si 4.3713e-16
Cw62 A_N sin 3.8175e-16
Cw63 A_N so 3.1274e-16
Cw64 A_N st 3.928e-17
Cw65 A_N stl 6.186e-17
Cw66 A_N xkc_cs 5.139e-17
Cw67 A_N xks_cs 5.162e-17
Cw68 B B_N 1.15955e-14
Cw69 B CI 4.251e-17
Cw70 B CI_N 4.493e-17
Cw71 B CK 7.918e-17
Cw72 B CKB 1.596e-17
Cw73 B CO 4.885e-17
Cw74 B CO_N 4.159e-17
Cw75 B S 4.812e-17
Cw76 B S_N 5.034e-17
Cw77 B VBN 9.706e-17
Cw78 B VBN0 3.34e-17
Cw79 B VBP 1.02e-18
Cw80 B VBPL 1.5996e-16
Cw81 B VDD 1.63e-18
Cw82 B VSS 1.18961e-15
Cw83 B ca0 1.4894e-16
Cw84 B ca1 3.1562e-16
Cw85 B cin 2.4301e-16
Cw86 B cip 7.23e-18
Cw87 B cpn 1.234e-17
Cw88 B ct 1.537e-16
Cw89 B cx 4.6891e-16
Cw90 B sc0 3.3069e-16
Cw91 B sc1 2.8686e-16
Cw92 B se 4.6612e-16
Cw93 B si 4.481e-17
Cw94 B sin 1.193e-17
Cw95 B so 4.3089e-16
Cw96 B st 5.92e-17
Cw97 B stl 1.632e-17
Cw98 B xkc_cs 8.58e-18
Cw99 B xks_cs 8.02e-18
Cw100 B_N CI 5.849e-17
Cw101 B_N CI_N 4.072e-17
Cw102 B_N CK 7.814e-17
Cw103 B_N CKB 1.299e-17
Cw104 B_N CO 4.904e-17
Cw105 B_N CO_N 4.152e-17
Cw106 B_N S 5.809e-17
Cw107 B_N S_N 5.182e-17
Cw108 B_N VBN 9.449e-17
Cw109 B_N VBN0 3.163e-17
Cw110 B_N VBP 1.07e-18
Cw111 B_N VBPL 1.14392e-14
Cw112 B_N VDD 1.99e-18
Cw113 B_N VSS 1.21436e-15
Cw114 B_N ca0 4.0843e-16
Cw115 B_N ca1 2.8247e-16
Cw116 B_N cin 2.712e-17
Cw117 B_N cip 2.9889e-16
Cw118 B_N cp 1.888e-17
Cw119 B_N cpn 7.449e-17
Cw120 B_N cx 3.8815e-16
Cw121 B_N sc0 4.1659e-16
Cw122 B_N sc1 9.521e-17
Cw123 B_N se 5.9995e-16
Cw124 B_N si 7.08e-17
Cw125 B_N sin 5.34e-18
Cw126 B_N so 4.9781e-16
Cw127 B_N st 9.6e-18
Cw128 B_N stl 5.15e-18
Cw129 B_N xkc_cs 5.54e-18
Cw130 B_N xks_cs 5.03e-18
Cw131 CI CI_N 1.02112e-15
Cw132 CI CK 5.983e-17
Cw133 CI CKB 8.51247e-15
Cw134 CI CO 8.318e-17
Cw135 CI CO_N 4.229e-17
Cw136 CI S 4.419e-17
Cw137 CI S_N 1.3406e-16
Cw138 CI VBN 6.266e-17
Cw139 CI VBN0 4.0791e-16
Cw140 CI VBP 2.606e-17
Cw141 CI VBPL 8.81428e-15
Cw142 CI VDD 3.96e-18
Cw143 CI VSS 8.3778e-16
Cw144 CI ca0 2.4801e-16
Cw145 CI cin 2.412e-16
Cw146 CI cip 1.58e-17
Cw147 CI cp 5.475e-17
Cw148 CI cpn 6.77e-17
Cw149 CI cx 1.5381e-16
Cw150 CI sc0 2.088e-17
Cw151 CI sc1 3.0556e-16
Cw152 CI se 1.57e-18
Cw153 CI si 3.07e-18
Cw154 CI so 1.77e-17
Cw155 CI sp 7.48e-18
Cw156 CI spn 1.3e-18
Cw157 CI st 3.3403e-16
Cw158 CI xkc_cs 3.35e-17
Cw159 CI_N CK 5.964e-17
Cw160 CI_N CKB 8.03525e-15
Cw161 CI_N CO 1.8217e-16
Cw162 CI_N CO_N 2.3427e-16
Cw163 CI_N S 3.569e-17
Cw164 CI_N S_N 3.338e-17
Cw165 CI_N VBN 6.193e-17
Cw166 CI_N VBN0 1.305e-17
Cw167 CI_N VBP 2.37359e-15
Cw168 CI_N VBPL 9.375e-17
Cw169 CI_N VDD 8.13e-18
Cw170 CI_N VSS 9.2784e-16
Cw171 CI_N cin 4.8968e-16
Cw172 CI_N cip 3.0558e-16
Cw173 CI_N cp 4.527e-17
Cw174 CI_N cpn 3.2837e-16
Cw175 CI_N cx 3.3211e-16
Cw176 CI_N sc0 4.5288e-16
Cw177 CI_N sc1 1.8978e-16
Cw178 CI_N se 1.617e-17
Cw179 CI_N so 1.873e-17
Cw180 CI_N sp 3.645e-17
Cw181 CI_N spn 7.544e-17
Cw182 CI_N st 9.283e-17
Cw183 CI_N xkc_cs 1.67e-18
Cw184 CK CKB 1.67914e-15
Cw185 CK CO 2.3497e-16
Cw186 CK CO_N 2.3376e-16
Cw187 CK S 2.3938e-16
Cw188 CK S_N 2.3411e-16
Cw189 CK VBN 4.1062e-16
Cw190 CK VBN0 1.74828e-15
Cw191 CK VBP 2.344e-17
Cw192 CK VBPL 8.485e-17
Cw193 CK VDD 2.443e-17
Cw194 CK VSS 3.44655e-15
Cw195 CK ca0 5.144e-17
Cw196 CK ca1 5.186e-17
Cw197 CK cin 1.2773e-16
Cw198 CK cip 2.5472e-16
Cw199 CK ct 2.411e-16
Cw200 CK ctl 1.1531e-16
Cw201 CK cx 1.9457e-16
Cw202 CK sc0 5.144e-17
Cw203 CK sc1 5.212e-17
Cw204 CK se 6.547e-17
Cw205 CK si 1.2588e-16
Cw206 CK sin 2.5423e-16
Cw207 CK so 6.547e-17
Cw208 CK st 3.6658e-16
Cw209 CK stl 1.1949e-16
Cw210 CK xkc_cs 5.513e-17
Cw211 CK xks_cs 9.213e-17
Cw212 CKB CO 8.459e-17
Cw213 CKB CO_N 1.0586e-16
Cw214 CKB S 3.475e-17
Cw215 CKB S_N 5.762e-17
Cw216 CKB VBN 5.142e-17
Cw217 CKB VBN0 1.565e-17
Cw218 CKB VBP 5.6837e-16
Cw219 CKB VBPL 6.2703e-16
Cw220 CKB VDD 8.9389e-16
Cw221 CKB VSS 1.00341e-15
Cw222 CKB cin 1.01e-18
Cw223 CKB cip 1.14e-18
Cw224 CKB cp 4.261e-16
Cw225 CKB cpn 4.1793e-16
Cw226 CKB cx 1.271e-17
Cw227 CKB sc0 4.05e-18
Cw228 CKB si 1.47e-18
Cw229 CKB so 4.321e-17
Cw230 CKB sp 4.9057e-16
Cw231 CKB spn 3.7883e-16
Cw232 CKB st 3.19e-18
Cw233 CKB stl 2.015e-17
Cw234 CO CO_N 3.20428e-15
Cw235 CO S 9.4e-18
Cw236 CO S_N 4.371e-16
Cw237 CO VBN 1.1475e-16
Cw238 CO VBN0 5.621e-17
Cw239 CO VBP 4.4343e-16
Cw240 CO VBPL 9.261e-16
Cw241 CO VDD 2.3575e-16
Cw242 CO VSS 1.37218e-15
Cw243 CO ca0 1.219e-16
Cw244 CO cin 3.325e-17
Cw245 CO cip 3.7716e-16
Cw246 CO cp 7.1104e-16
Cw247 CO cpn 3.754e-17
Cw248 CO cx 5.829e-17
Cw249 CO spn 1.142e-17
Cw250 CO xkc_cs 5.3994e-16
Cw251 CO_N S_N 2.8444e-16
Cw252 CO_N VBN 1.0459e-16
Cw253 CO_N VBN0 2.052e-17
Cw254 CO_N VBP 5.3575e-16
Cw255 CO_N VBPL 7.2483e-16
Cw256 CO_N VDD 6.4661e-16
Cw257 CO_N VSS 1.64359e-15
Cw258 CO_N ca0 4.434e-17
Cw259 CO_N ca1 9.73e-18
Cw260 CO_N cin 2.8373e-16
Cw261 CO_N cip 3.79e-17
Cw262 CO_N cp 1.1232e-16
Cw263 CO_N cpn 3.2107e-16
Cw264 CO_N ct 1.189e-17
Cw265 CO_N ctl 3.474e-17
Cw266 CO_N xkc_cs 6.462e-16
Cw267 S S_N 2.69404e-15
Cw268 S VBN 1.0328e-16
Cw269 S VBN0 9.709e-17
Cw270 S VBP 3.821e-16
Cw271 S VBPL 1.01076e-15
Cw272 S VDD 1.9433e-16
Cw273 S VSS 9.1914e-16
Cw274 S si 7.143e-16
Cw275 S sin 1.1508e-16
Cw276 S so 2.796e-17
Cw277 S sp 4.6856e-16
Cw278 S spn 1.3654e-16
Cw279 S xkc_cs 1.381e-17
Cw280 S xks_cs 7.2528e-16
Cw281 S_N VBN 1.0345e-16
Cw282 S_N VBN0 5.917e-17
Cw283 S_N VBP 3.2299e-16
Cw284 S_N VBPL 9.3959e-16
Cw285 S_N VDD 2.2279e-16
Cw286 S_N VSS 1.09764e-15
Cw287 S_N cp 4.91e-18
Cw288 S_N si 1.96e-18
Cw289 S_N sin 3.3914e-16
Cw290 S_N sp 2.3861e-16
Cw291 S_N spn 7.6397e-16
Cw292 S_N xkc_cs 2.6113e-16
Cw293 S_N xks_cs 4.8895e-16
Cw294 VBN VBN0 7.7622e-15
Cw295 VBN VBP 2.355e-17
Cw296 VBN VBPL 1.68869e-15
Cw297 VBN VDD 3.818e-17
Cw298 VBN VSS 5.35025e-15
Cw299 VBN ca0 9.628e-17
Cw300 VBN ca1 1.4784e-16
Cw301 VBN cin 2.13411e-15
Cw302 VBN cip 1.1957e-16
Cw303 VBN ct 7.8375e-16
Cw304 VBN ctl 3.3561e-16
Cw305 VBN cx 1.45e-16
Cw306 VBN sc0 9.629e-17
Cw307 VBN sc1 9.638e-17
Cw308 VBN se 1.4501e-16
Cw309 VBN si 1.2075e-16
Cw310 VBN sin 1.1957e-16
Cw311 VBN so 1.45e-16
Cw312 VBN st 8.097e-17
Cw313 VBN stl 2.7614e-16
Cw314 VBN xkc_cs 8.246e-17
Cw315 VBN xks_cs 8.246e-17
Cw316 VBN0 VBP 2.332e-17
Cw317 VBN0 VBPL 3.142e-17
Cw318 VBN0 VDD 3.947e-17
Cw319 VBN0 VSS 1.5204e-15
Cw320 VBN0 cin 1.742e-17
Cw321 VBN0 sc0 3.294e-17
Cw322 VBN0 sc1 8.6424e-16
Cw323 VBN0 se 3.1522e-16
Cw324 VBN0 si 2.875e-17
Cw325 VBN0 sin 1.45445e-15
Cw326 VBN0 so 4.139e-17
Cw327 VBN0 st 1.2847e-16
Cw328 VBN0 stl 6.4532e-16
Cw329 VBN0 xkc_cs 9.9141e-16
Cw330 VBN0 xks_cs 1.03864e-15
Cw331 VBP VBPL 2.15951e-15
Cw332 VBP VDD 4.3932e-16
Cw333 VBP VSS 2.79534e-15
Cw334 VBP ca0 5.93e-18
Cw335 VBP cp 1.2726e-16
Cw336 VBP cpn 1.0307e-16
Cw337 VBP sc0 2.07e-18
Cw338 VBP so 5.05e-18
Cw339 VBP sp 1.2428e-16
Cw340 VBP spn 1.1625e-16
Cw341 VBP st 1.63e-18
Cw342 VBP stl 1.53e-18
Cw343 VBPL VDD 3.5392e-16
Cw344 VBPL VSS 1.67044e-15
Cw345 VBPL ca0 1.1713e-16
Cw346 VBPL ca1 1.42e-17
Cw347 VBPL cin 2.06e-18
Cw348 VBPL cip 2.54e-18
Cw349 VBPL cp 2.341e-17
Cw350 VBPL cpn 1.1627e-16
Cw351 VBPL ct 4.05e-18
Cw352 VBPL ctl 1.093e-17
Cw353 VBPL cx 4.6e-18
Cw354 VBPL sc0 8.7e-18
Cw355 VBPL sc1 1.31e-18
Cw356 VBPL se 3.08e-18
Cw357 VBPL si 6.29e-18
Cw358 VBPL sin 1.29e-18
Cw359 VBPL so 1.1464e-16
Cw360 VBPL sp 1.96e-18
Cw361 VBPL spn 6.487e-17
Cw362 VBPL st 5.21e-18
Cw363 VBPL stl 4.2e-18
Cw364 VBPL xkc_cs 1.479e-17
Cw365 VBPL xks_cs 2.53e-18
Cw366 VDD VSS 5.48142e-15
Cw367 VDD cip 1.63e-18
Cw368 VDD cp 1.8276e-16
Cw369 VDD cpn 1.5309e-16
Cw370 VDD ctl 4.65e-18
Cw371 VDD sc0 2.407e-17
Cw372 VDD sc1 1.08e-18
Cw373 VDD se 1.12e-18
Cw374 VDD si 2.17e-18
Cw375 VDD so 7.094e-17
Cw376 VDD sp 2.0076e-16
Cw377 VDD spn 2.4225e-16
Cw378 VDD st 2.114e-17
Cw379 VDD stl 2.193e-17
Cw380 VSS ca0 7.277e-16
Cw381 VSS ca1 5.734e-16
Cw382 VSS cin 5.8811e-16
Cw383 VSS cip 4.6395e-16
Cw384 VSS cp 3.7059e-16
Cw385 VSS cpn 5.2803e-16
Cw386 VSS ct 5.2028e-16
Cw387 VSS ctl 5.6905e-16
Cw388 VSS cx 6.6655e-16
Cw389 VSS sc0 6.767e-16
Cw390 VSS sc1 5.1744e-16
Cw391 VSS se 7.1601e-16
Cw392 VSS si 5.2667e-16
Cw393 VSS sin 5.6331e-16
Cw394 VSS so 1.00468e-15
Cw395 VSS sp 3.8972e-16
Cw396 VSS spn 6.0264e-16
Cw397 VSS st 6.2214e-16
Cw398 VSS stl 5.143e-16
Cw399 VSS xkc_cs 6.1212e-16
Cw400 VSS xks_cs 5.6435e-16
Cw401 ca0 ca1 4.579e-17
Cw402 ca0 cin 4.592e-17
Cw403 ca0 cip 3.5986e-16
Cw404 ca0 cp 2.233e-16
Cw405 ca0 cpn 1.31642e-15
Cw406 ca0 ct 2.884e-16
Cw407 ca0 cx 4.5303e-16
Cw408 ca1 cin 7.2948e-16
Cw409 ca1 cip 2.97e-18
Cw410 ca1 cpn 2.2495e-16
Cw411 ca1 ct 7.4983e-16
Cw412 ca1 ctl 3.205e-17
Cw413 ca1 cx 5.2685e-16
Cw414 cin cip 1.06074e-15
Cw415 cin cpn 1.26e-18
Cw416 cin ct 2.164e-17
Cw417 cin cx 4.5801e-16
Cw418 cin xkc_cs 5.5e-18
Cw419 cip cp 1.049e-17
Cw420 cip cpn 1.46e-18
Cw421 cip cx 1.13497e-15
Cw422 cip xkc_cs 2.58e-18
Cw423 cp cpn 1.4213e-16
Cw424 cp cx 4.09e-17
Cw425 cpn cx 1.06099e-15
Cw426 ct ctl 4.6451e-16
Cw427 sc0 sc1 1.4818e-16
Cw428 sc0 se 1.29622e-15
Cw429 sc0 si 2.25e-18
Cw430 sc0 so 1.13753e-15
Cw431 sc0 st 4.0484e-16
Cw432 sc1 se 6.4449e-16
Cw433 sc1 sin 1.51e-18
Cw434 sc1 so 3.3616e-16
Cw435 sc1 st 6.7624e-16
Cw436 sc1 stl 5.46e-18
Cw437 se si 4.0504e-16
Cw438 se sin 6.7254e-16
Cw439 se so 2.4775e-16
Cw440 se st 4.37e-18
Cw441 si sin 3.6859e-16
Cw442 si so 1.23043e-15
Cw443 si sp 3.219e-17
Cw444 sin so 3.6592e-16
Cw445 sin xks_cs 9.72e-18
Cw446 so sp 1.3009e-16
Cw447 sp spn 5.8713e-16
Cw448 st stl 3.6295e-16
Cw449 xkc_cs xks_cs 2.809e-17
.ends stscl_fa
