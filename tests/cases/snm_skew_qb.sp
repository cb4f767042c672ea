* ideal hold cell, Q side trips at 0.8 V and QB side at 0.95 V
.subckt bitcell BL BLB WL VDDA SL VSS
BF NQ VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(QB) - 0.8) / 0.0005))
RF NQ Q 1k
BR NQB VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(Q) - 0.95) / 0.0005))
RR NQB QB 1k
.ends bitcell
