magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1369 -1422 1369 1422
<< nwell >>
rect -109 -162 109 162
<< pmos >>
rect -15 -100 15 100
<< pdiff >>
rect -73 49 -15 100
rect -73 -49 -61 49
rect -27 -49 -15 49
rect -73 -100 -15 -49
rect 15 49 73 100
rect 15 -49 27 49
rect 61 -49 73 49
rect 15 -100 73 -49
<< pdiffc >>
rect -61 -49 -27 49
rect 27 -49 61 49
<< poly >>
rect -15 100 15 126
rect -15 -126 15 -100
<< locali >>
rect -61 49 -27 65
rect -61 -65 -27 -49
rect 27 49 61 65
rect 27 -65 61 -49
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.000 l 0.15 m 1 nf 1 diffcov 55.681818 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
