magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1369 -1406 1369 1406
<< nwell >>
rect -109 -146 109 146
<< pmos >>
rect -15 -84 15 84
<< pdiff >>
rect -73 65 -15 84
rect -73 -65 -61 65
rect -27 -65 -15 65
rect -73 -84 -15 -65
rect 15 65 73 84
rect 15 -65 27 65
rect 61 -65 73 65
rect 15 -84 73 -65
<< pdiffc >>
rect -61 -65 -27 65
rect 27 -65 61 65
<< poly >>
rect -15 84 15 110
rect -15 -110 15 -84
<< locali >>
rect -61 65 -27 81
rect -61 -81 -27 -65
rect 27 65 61 81
rect 27 -81 61 -65
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.840 l 0.15 m 1 nf 1 diffcov 90.277778 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
