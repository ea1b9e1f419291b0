* code pins, the range pin and en through 1 kohm, ADC load
* The deck defines vdd, vlogic (the pins' high level), vpd and the photocurrent source.
* code (3 unless a run sets it) drives d4..d0, bit b being floor(code / 2^b) mod 2, and grange = 1
* drives g high for the 100 kohm range. en stays high.
.param code=3 grange=0
vss vss 0 0
ed0 dsrc0 0 vlogic 0 {floor(code) - 2 * floor(code / 2)}
ed1 dsrc1 0 vlogic 0 {floor(code / 2) - 2 * floor(code / 4)}
ed2 dsrc2 0 vlogic 0 {floor(code / 4) - 2 * floor(code / 8)}
ed3 dsrc3 0 vlogic 0 {floor(code / 8) - 2 * floor(code / 16)}
ed4 dsrc4 0 vlogic 0 {floor(code / 16) - 2 * floor(code / 32)}
rd0 dsrc0 d0 1k
rd1 dsrc1 d1 1k
rd2 dsrc2 d2 1k
rd3 dsrc3 d3 1k
rd4 dsrc4 d4 1k
egsel gsel 0 vlogic 0 {grange}
rg g gsel 1k
ren en vlogic 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode
