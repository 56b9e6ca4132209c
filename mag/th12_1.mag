magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 1848 2141
rect -1260 -1308 1812 -860
<< nwell >>
rect -36 400 588 881
<< psubdiff >>
rect 0 17 552 29
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -29 552 -17
<< nsubdiff >>
rect 0 833 552 845
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 552 833
rect 0 787 552 799
<< psubdiffcont >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< nsubdiffcont >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
<< poly >>
rect 85 339 115 493
rect 173 475 203 493
rect 437 475 467 503
rect 161 459 215 475
rect 161 425 171 459
rect 205 425 215 459
rect 161 409 215 425
rect 425 459 479 475
rect 425 425 435 459
rect 469 425 479 459
rect 425 409 479 425
rect 73 323 127 339
rect 73 289 83 323
rect 117 289 127 323
rect 73 273 127 289
rect 85 187 115 273
rect 173 187 203 409
rect 437 263 467 409
<< polycont >>
rect 171 425 205 459
rect 435 425 469 459
rect 83 289 117 323
<< locali >>
rect 0 833 552 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 552 833
rect 0 768 552 799
rect 39 561 73 768
rect 215 561 249 697
rect 171 459 205 475
rect 171 391 205 425
rect 83 323 117 339
rect 83 255 117 289
rect 303 323 337 697
rect 391 512 425 768
rect 479 512 513 697
rect 435 459 469 475
rect 435 323 469 425
rect 39 48 73 178
rect 127 119 161 178
rect 215 48 249 178
rect 303 119 337 289
rect 391 48 425 254
rect 479 119 513 254
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 215 697 249 731
rect 303 697 337 731
rect 171 357 205 391
rect 83 221 117 255
rect 479 697 513 731
rect 303 289 337 323
rect 435 289 469 323
rect 127 85 161 119
rect 303 85 337 119
rect 479 85 513 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 833 552 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 552 833
rect 0 768 552 799
rect 474 737 480 740
rect 203 731 261 737
rect 203 697 215 731
rect 249 728 261 731
rect 291 731 349 737
rect 291 728 303 731
rect 249 700 303 728
rect 249 697 261 700
rect 203 691 261 697
rect 291 697 303 700
rect 337 697 349 731
rect 291 691 349 697
rect 467 731 480 737
rect 467 697 479 731
rect 467 691 480 697
rect 474 688 480 691
rect 532 688 538 740
rect 198 397 204 400
rect 159 391 204 397
rect 159 357 171 391
rect 159 351 204 357
rect 198 348 204 351
rect 256 348 262 400
rect 291 323 349 329
rect 291 289 303 323
rect 337 320 349 323
rect 423 323 481 329
rect 423 320 435 323
rect 337 292 435 320
rect 337 289 349 292
rect 291 283 349 289
rect 423 289 435 292
rect 469 289 481 323
rect 423 283 481 289
rect 106 261 112 264
rect 71 255 112 261
rect 71 221 83 255
rect 71 215 112 221
rect 106 212 112 215
rect 164 212 170 264
rect 474 125 480 128
rect 115 119 173 125
rect 115 85 127 119
rect 161 116 173 119
rect 291 119 349 125
rect 291 116 303 119
rect 161 88 303 116
rect 161 85 173 88
rect 115 79 173 85
rect 291 85 303 88
rect 337 85 349 119
rect 291 79 349 85
rect 467 119 480 125
rect 467 85 479 119
rect 467 79 480 85
rect 474 76 480 79
rect 532 76 538 128
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< via1 >>
rect 480 731 532 740
rect 480 697 513 731
rect 513 697 532 731
rect 480 688 532 697
rect 204 391 256 400
rect 204 357 205 391
rect 205 357 256 391
rect 204 348 256 357
rect 112 255 164 264
rect 112 221 117 255
rect 117 221 164 255
rect 112 212 164 221
rect 480 119 532 128
rect 480 85 513 119
rect 513 85 532 119
rect 480 76 532 85
<< metal2 >>
rect 480 740 532 746
rect 112 264 164 506
rect 204 400 256 506
rect 204 310 256 348
rect 112 206 164 212
rect 480 128 532 688
rect 480 70 532 76
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 452 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 452 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 188 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set2
timestamp 0
transform 1 0 100 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 204 310 256 506 0 A
port 1 nsew signal input
rlabel metal2 112 206 164 506 0 B
port 2 nsew signal input
rlabel metal2 480 70 532 746 0 Z
port 3 nsew signal output
rlabel metal1 0 768 552 864 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 552 48 0 VGND
port 5 nsew ground bidirectional
rlabel locali 320 136 320 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 552 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
