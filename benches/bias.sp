stscl_bias bench
* ----------------------------------------------------------------------------
* bias.sp                          stscl_bias currents, swings and start-up
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies ---

* The bias cell has a supply of its own that ramps with VDD, so that its
* current is read apart from IREF and from the cells that it feeds.
VDD    vdd     0       pwl(0 0 1u {vdd})
VCELL  vddcell 0       pwl(0 0 1u {vdd})
VSW    vdd     vswref  0.3
IREF   vdd     iref    {iss}

* ------------------------------------------------------------- bias cell ---

xbias  iref vswref vbp vbpl vbn vbn0 0 0 vddcell 0 stscl_bias

* ------------------------------------------------------------ tail check ---

* inputs as a legal pair
VAN    vdd     an      0.3
VBUF   vdd     vddbuf  0
xbuf   vdd an y yn vbp vbpl vbn vbn0 0 0 vddbuf 0 stscl_buf

* ---------------------------------------------------------- keeper check ---

* stscl_keep is not drawn yet, so one bare device of the keeper tail size
* stands in for its tail. Its drain is held one swing below VDD, where the
* on keeper pair device, which runs in triode, leaves the keeper tail node.
VKEEP  vdd     keep    0.3
XKEEP  keep    vbn0    0       0     sg13_lv_nmos w=300n l=130n ng=1 m=1

* ------------------------------------------------------ eight-slice load ---

* Each line carries the devices it drives in 32 gates (8 slices of 4), each
* gate with its own keeper, and 80 um of Metal2.
VLOAD  vdd     low     0.3
XLN    vdd     vbn     0       0     sg13_lv_nmos w=1u   l=2u   ng=1 m=32
XLP    low     vbp     vdd     low   sg13_lv_pmos w=300n l=700n ng=1 m=64
XLN0   low     vbn0    0       0     sg13_lv_nmos w=300n l=130n ng=1 m=32
XLPL   low     vbpl    vdd     low   sg13_lv_pmos w=150n l=2u   ng=1 m=64
CWN    vbn     0       8f
CWP    vbp     0       8f
CWN0   vbn0    0       8f
CWPL   vbpl    0       8f

* ------------------------------------------------------------- transient ---

* 2 ms at 10 nA and 0.2 ms at 100 nA, each in a fixed number of steps
.tran {1e-14/iss} {2e-11/iss} 0 {5e-15/iss}

.control
set wr_singlescale
set wr_vecnames
run

* waveforms for the bias measurement
let icell = -i(vcell)
wrdata bias_wave.txt v(vdd) v(vbn) v(vbn0) v(vbp) v(vbpl) v(xbias.repg) v(xbias.repk) i(vbuf) i(vkeep) icell
.endc

.end
