* ----------------------------------------------------------------------------
* swing_bias_standin.cdl           ideal bias stand-in for the swing tests
* ----------------------------------------------------------------------------
* Ideal sources in place of stscl_bias, so that the buffer's tail carries ISS
* and its loads drop the set swing by construction. Each bias line is driven
* by an ideal amplifier that holds a replica node at VSWREF.
.SUBCKT stscl_bias IREF VSWREF VBP VBPL VBN VBN0 CK CKB VDD VSS

* VBN: replica tail and on pair device pass IREF, pair drain at VSWREF
MRP   X    VDD  CSR  VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MRT   CSR  VBN  VSS  VSS sg13_lv_nmos m=1 w=1u   l=2u   ng=1
VSNS  IREF X    0
BBN   VBN  VSS  V = max(0, min(v(VDD), 0.2 + 1e3*(v(X) - v(VSWREF))))

* VBP: replica load at ISS held at VSWREF. A gain of 100 leaves the replica
* within tens of microvolts of VSWREF; with a gain of 1000 the operating point
* of the first input state settled on VBP at VDD with the sized loads.
MLR   REP  VBP  VDD  REP sg13_lv_pmos m=1 w=300n l=700n ng=1
IREP  REP  VSS  {iss}
BBP   VBP  VSS  V = max(0, min(v(VDD), 0.96 + 1e2*(v(REP) - v(VSWREF))))

* keeper lines, unused by the buffer
EVBPL VBPL VSS  VDD  VSS 1
VVBN0 VBN0 VSS  0
.ENDS
