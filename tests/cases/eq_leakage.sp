eq_leakage: equaliser off and on current at ss and 125 C, one finger against four
* ----------------------------------------------------------------------------
* eq_leakage.sp                    equaliser leakage against finger width
* ----------------------------------------------------------------------------

* Each sg13_lv_pmos of 0.6 um by 0.13 um joins a held output at VDD to one
* 0.25 V lower. Off, its gate is at VDD, as EQN is in hold; on, the gate is
* at 0 and the drop is 0.05 V, as while EQN pulses low.
.lib cornerMOSlv.lib mos_ss
.temp 125
vvdd  vdd  0 1.08
vgate gate 0 1.08
vone  one  0 0.83
vtwo  two  0 0.83
vfour four 0 0.83
xone  one  gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xtwo  two  gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m=1
xfour four gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 m=1

.control
op
let off_one_pa  = 1e12 * i(vone)
let off_two_pa  = 1e12 * i(vtwo)
let off_four_pa = 1e12 * i(vfour)
print off_one_pa off_two_pa off_four_pa
alter vgate dc=0
alter vone dc=1.03
alter vtwo dc=1.03
alter vfour dc=1.03
op
let on_one_ua  = 1e6 * i(vone)
let on_two_ua  = 1e6 * i(vtwo)
let on_four_ua = 1e6 * i(vfour)
print on_one_ua on_two_ua on_four_ua
.endc
.end
