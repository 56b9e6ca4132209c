magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1275 1310 1275 1336
rect -1333 -1310 1333 1310
rect -1275 -1336 1275 -1310
<< nmos >>
rect -15 -50 15 50
<< ndiff >>
rect -73 31 -15 50
rect -73 -31 -61 31
rect -27 -31 -15 31
rect -73 -50 -15 -31
rect 15 31 73 50
rect 15 -31 27 31
rect 61 -31 73 31
rect 15 -50 73 -31
<< ndiffc >>
rect -61 -31 -27 31
rect 27 -31 61 31
<< poly >>
rect -15 50 15 76
rect -15 -76 15 -50
<< locali >>
rect -61 31 -27 47
rect -61 -47 -27 -31
rect 27 31 61 47
rect 27 -47 61 -31
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.500 l 0.15 m 1 nf 1 diffcov 81.578947 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
