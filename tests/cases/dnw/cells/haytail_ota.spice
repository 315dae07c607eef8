* haytail_ota: a case of the block with the N pair and one other cell
.subckt haytail_ota VDD VSS INP INN OUT IBIAS
Xpn INP INN DPN DNN TAILN VSW VSS ht_pair_n
Xload DPN DNN OUT TAILN VSW IBIAS VDD VSS ht_load
.ends haytail_ota
