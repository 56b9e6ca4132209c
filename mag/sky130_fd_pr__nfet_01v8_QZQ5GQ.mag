magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1275 1320 1275 1346
rect -1333 -1320 1333 1320
rect -1275 -1346 1275 -1320
<< nmos >>
rect -15 -60 15 60
<< ndiff >>
rect -73 21 -15 60
rect -73 -21 -61 21
rect -27 -21 -15 21
rect -73 -60 -15 -21
rect 15 21 73 60
rect 15 -21 27 21
rect 61 -21 73 21
rect 15 -60 73 -21
<< ndiffc >>
rect -61 -21 -27 21
rect 27 -21 61 21
<< poly >>
rect -15 60 15 86
rect -15 -86 15 -60
<< locali >>
rect -61 21 -27 37
rect -61 -37 -27 -21
rect 27 21 61 37
rect 27 -37 61 -21
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.600 l 0.15 m 1 nf 1 diffcov 43.750000 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
