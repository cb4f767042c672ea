* ideal hold cell, both thresholds at 0.85 V
.subckt bitcell BL BLB WL VDDA SL VSS
BF NQ VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(QB) - 0.85) / 0.0005))
RF NQ Q 1k
BR NQB VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(Q) - 0.85) / 0.0005))
RR NQB QB 1k
.ends bitcell
