.subckt rx_esd padp padn vdd vss
cp padp vss 120f
cn padn vss 120f
.ends rx_esd
