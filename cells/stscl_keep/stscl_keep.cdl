* ----------------------------------------------------------------------------
* stscl_keep.cdl                   STSCL state keeper at ISS/100
* ----------------------------------------------------------------------------
.SUBCKT stscl_keep Q Q_N VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO Q:B Q_N:B VBP:I VBPL:I VBN:I VBN0:I CK:I CKB:I VDD:B VSS:B

* tail
MT   CS   VBN0  VSS  VSS  sg13_lv_nmos m=1 w=300n l=130n ng=1

* cross-coupled pair
MQ   Q_N  Q     CS   VSS  sg13_lv_nmos m=1 w=500n l=130n ng=1
MQN  Q    Q_N   CS   VSS  sg13_lv_nmos m=1 w=500n l=130n ng=1

* loads, each bulk tied to its own drain
* They are 2 um long like the keeper half of the bias cell, whose replica
* sets VBPL for this size.
MLQ  Q    VBPL  VDD  Q    sg13_lv_pmos m=1 w=150n l=2u   ng=1
MLQN Q_N  VBPL  VDD  Q_N  sg13_lv_pmos m=1 w=150n l=2u   ng=1
.ENDS
