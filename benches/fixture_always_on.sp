* channel with its code pins and g driven from the always-on supply, ADC load and photodiode
* The deck sets code and drives en and the photocurrent. The pins stay driven while en is low.
vss vss 0 0
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
xpd pd vpd junction photodiode
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
ed0 dsrc0 0 vdd 0 {floor(code) - 2 * floor(code / 2)}
ed1 dsrc1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
ed2 dsrc2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
ed3 dsrc3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
ed4 dsrc4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
rd0 dsrc0 d0 1k
rd1 dsrc1 d1 1k
rd2 dsrc2 d2 1k
rd3 dsrc3 d3 1k
rd4 dsrc4 d4 1k
rg g vss 1k
