magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 1940 2141
rect -1260 -1308 1904 -860
<< nwell >>
rect -36 400 680 881
<< psubdiff >>
rect 0 17 644 29
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -29 644 -17
<< nsubdiff >>
rect 0 833 644 845
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 0 787 644 799
<< psubdiffcont >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< nsubdiffcont >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
<< poly >>
rect 85 339 115 493
rect 173 475 203 493
rect 161 459 215 475
rect 161 425 171 459
rect 205 425 215 459
rect 161 409 215 425
rect 73 323 127 339
rect 73 289 83 323
rect 117 289 127 323
rect 73 273 127 289
rect 85 187 115 273
rect 173 187 203 409
rect 261 339 291 493
rect 525 475 555 503
rect 513 459 567 475
rect 513 425 523 459
rect 557 425 567 459
rect 513 409 567 425
rect 249 323 303 339
rect 249 289 259 323
rect 293 289 303 323
rect 249 273 303 289
rect 261 187 291 273
rect 525 263 555 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 523 425 557 459
rect 259 289 293 323
<< locali >>
rect 0 833 644 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 0 768 644 799
rect 39 561 73 768
rect 303 561 337 697
rect 171 459 205 475
rect 171 391 205 425
rect 83 323 117 339
rect 83 255 117 289
rect 259 323 293 339
rect 259 255 293 289
rect 391 323 425 697
rect 479 512 513 768
rect 567 512 601 697
rect 523 459 557 475
rect 523 323 557 425
rect 39 48 73 178
rect 127 119 161 178
rect 215 48 249 178
rect 303 119 337 178
rect 391 119 425 289
rect 479 48 513 254
rect 567 119 601 254
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 303 697 337 731
rect 391 697 425 731
rect 171 357 205 391
rect 83 221 117 255
rect 259 221 293 255
rect 567 697 601 731
rect 391 289 425 323
rect 523 289 557 323
rect 127 85 161 119
rect 303 85 337 119
rect 391 85 425 119
rect 567 85 601 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 833 644 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 0 768 644 799
rect 566 737 572 740
rect 291 731 349 737
rect 291 697 303 731
rect 337 728 349 731
rect 379 731 437 737
rect 379 728 391 731
rect 337 700 391 728
rect 337 697 349 700
rect 291 691 349 697
rect 379 697 391 700
rect 425 697 437 731
rect 379 691 437 697
rect 555 731 572 737
rect 555 697 567 731
rect 555 691 572 697
rect 566 688 572 691
rect 624 688 630 740
rect 198 397 204 400
rect 159 391 204 397
rect 159 357 171 391
rect 159 351 204 357
rect 198 348 204 351
rect 256 348 262 400
rect 379 323 437 329
rect 379 289 391 323
rect 425 320 437 323
rect 511 323 569 329
rect 511 320 523 323
rect 425 292 523 320
rect 425 289 437 292
rect 379 283 437 289
rect 511 289 523 292
rect 557 289 569 323
rect 511 283 569 289
rect 106 261 112 264
rect 71 255 112 261
rect 71 221 83 255
rect 71 215 112 221
rect 106 212 112 215
rect 164 212 170 264
rect 290 261 296 264
rect 247 255 296 261
rect 247 221 259 255
rect 293 221 296 255
rect 247 215 296 221
rect 290 212 296 215
rect 348 212 354 264
rect 566 125 572 128
rect 115 119 173 125
rect 115 85 127 119
rect 161 116 173 119
rect 291 119 349 125
rect 291 116 303 119
rect 161 88 303 116
rect 161 85 173 88
rect 115 79 173 85
rect 291 85 303 88
rect 337 116 349 119
rect 379 119 437 125
rect 379 116 391 119
rect 337 88 391 116
rect 337 85 349 88
rect 291 79 349 85
rect 379 85 391 88
rect 425 85 437 119
rect 379 79 437 85
rect 555 119 572 125
rect 555 85 567 119
rect 555 79 572 85
rect 566 76 572 79
rect 624 76 630 128
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< via1 >>
rect 572 731 624 740
rect 572 697 601 731
rect 601 697 624 731
rect 572 688 624 697
rect 204 391 256 400
rect 204 357 205 391
rect 205 357 256 391
rect 204 348 256 357
rect 112 255 164 264
rect 112 221 117 255
rect 117 221 164 255
rect 112 212 164 221
rect 296 212 348 264
rect 572 119 624 128
rect 572 85 601 119
rect 601 85 624 119
rect 572 76 624 85
<< metal2 >>
rect 572 740 624 746
rect 112 264 164 506
rect 204 400 256 506
rect 204 310 256 348
rect 112 206 164 212
rect 296 264 348 506
rect 296 206 348 212
rect 572 128 624 688
rect 572 70 624 76
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 540 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 540 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 276 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 276 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set2
timestamp 0
transform 1 0 188 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set3
timestamp 0
transform 1 0 100 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 296 206 348 506 0 A
port 1 nsew signal input
rlabel metal2 204 310 256 506 0 B
port 2 nsew signal input
rlabel metal2 112 206 164 506 0 C
port 3 nsew signal input
rlabel metal2 572 70 624 746 0 Z
port 4 nsew signal output
rlabel metal1 0 768 644 864 0 VPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 644 48 0 VGND
port 6 nsew ground bidirectional
rlabel locali 408 136 408 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
