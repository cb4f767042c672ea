* ideal hold cell whose storage nodes are not named Q and QB
.subckt bitcell BL BLB WL VDDA SL VSS
BF NT VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(F) - 0.85) / 0.0005))
RF NT T 1k
BR NF VSS V = v(SL) + (v(VDDA) - v(SL)) / (1 + exp((v(T) - 0.85) / 0.0005))
RR NF F 1k
.ends bitcell
