.subckt rx_term inp inn vcm charge vdd vss
rp inp vcm 50
rn inn vcm 50
rtop vdd vcm 37.4k
rbottom vcm vss 18.7k
chold vcm vss 20p
rcharge charge vss 1meg
.ends rx_term
