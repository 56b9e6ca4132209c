magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1369 -1427 1369 1427
<< nwell >>
rect -109 -167 109 167
<< pmos >>
rect -15 -105 15 105
<< pdiff >>
rect -73 93 -15 105
rect -73 -93 -61 93
rect -27 -93 -15 93
rect -73 -105 -15 -93
rect 15 93 73 105
rect 15 -93 27 93
rect 61 -93 73 93
rect 15 -105 73 -93
<< pdiffc >>
rect -61 -93 -27 93
rect 27 -93 61 93
<< poly >>
rect -15 105 15 131
rect -15 -131 15 -105
<< locali >>
rect -61 93 -27 109
rect -61 -109 -27 -93
rect 27 93 61 109
rect 27 -109 61 -93
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.050 l 0.15 m 1 nf 1 diffcov 100.000000 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
