magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1369 -1432 1369 1432
<< nwell >>
rect -109 -172 109 172
<< pmos >>
rect -15 -110 15 110
<< pdiff >>
rect -73 39 -15 110
rect -73 -39 -61 39
rect -27 -39 -15 39
rect -73 -110 -15 -39
rect 15 39 73 110
rect 15 -39 27 39
rect 61 -39 73 39
rect 15 -110 73 -39
<< pdiffc >>
rect -61 -39 -27 39
rect 27 -39 61 39
<< poly >>
rect -15 110 15 136
rect -15 -136 15 -110
<< locali >>
rect -61 39 -27 55
rect -61 -55 -27 -39
rect 27 39 61 55
rect 27 -55 61 -39
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.100 l 0.15 m 1 nf 1 diffcov 39.795918 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
