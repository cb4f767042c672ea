* broken hold cell: Q is tied to the source line and never moves
.subckt bitcell BL BLB WL VDDA SL VSS
RF SL Q 1
BR NQB VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(Q) - 0.85) / 0.0005))
RR NQB QB 1k
.ends bitcell
