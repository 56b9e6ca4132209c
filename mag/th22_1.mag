magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2124 2141
rect -1260 -1308 2088 -860
<< nwell >>
rect -36 400 864 881
<< psubdiff >>
rect 0 17 828 29
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -29 828 -17
<< nsubdiff >>
rect 0 833 828 845
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 0 787 828 799
<< psubdiffcont >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< nsubdiffcont >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
<< poly >>
rect 85 339 115 513
rect 173 475 203 513
rect 161 459 215 475
rect 161 425 171 459
rect 205 425 215 459
rect 161 409 215 425
rect 73 323 127 339
rect 73 289 83 323
rect 117 289 127 323
rect 73 273 127 289
rect 85 203 115 273
rect 173 203 203 409
rect 261 339 291 513
rect 349 475 379 513
rect 337 459 391 475
rect 337 425 347 459
rect 381 425 391 459
rect 337 409 391 425
rect 249 323 303 339
rect 249 289 259 323
rect 293 289 303 323
rect 249 273 303 289
rect 261 203 291 273
rect 349 203 379 409
rect 437 339 467 513
rect 701 475 731 503
rect 689 459 743 475
rect 689 425 699 459
rect 733 425 743 459
rect 689 409 743 425
rect 425 323 479 339
rect 425 289 435 323
rect 469 289 479 323
rect 425 273 479 289
rect 437 203 467 273
rect 701 263 731 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 347 425 381 459
rect 259 289 293 323
rect 699 425 733 459
rect 435 289 469 323
<< locali >>
rect 0 833 828 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 0 768 828 799
rect 39 663 73 691
rect 39 561 73 629
rect 127 561 161 768
rect 215 663 249 691
rect 215 561 249 629
rect 303 561 337 697
rect 479 561 513 768
rect 171 459 205 475
rect 171 409 205 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 493
rect 347 459 381 475
rect 347 323 381 425
rect 435 323 469 425
rect 259 273 293 289
rect 435 273 469 289
rect 567 323 601 697
rect 655 512 689 768
rect 743 512 777 697
rect 699 459 733 475
rect 699 323 733 425
rect 39 119 73 187
rect 215 48 249 187
rect 303 93 337 153
rect 391 119 425 187
rect 479 93 513 153
rect 567 119 601 289
rect 655 48 689 254
rect 743 119 777 254
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 39 629 73 663
rect 303 697 337 731
rect 215 629 249 663
rect 567 697 601 731
rect 259 493 293 527
rect 171 425 205 459
rect 83 289 117 323
rect 347 289 381 323
rect 435 425 469 459
rect 743 697 777 731
rect 567 289 601 323
rect 699 289 733 323
rect 39 85 73 119
rect 303 153 337 187
rect 391 85 425 119
rect 479 153 513 187
rect 567 85 601 119
rect 743 85 777 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 833 828 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 0 768 828 799
rect 750 737 756 740
rect 291 731 349 737
rect 291 697 303 731
rect 337 728 349 731
rect 555 731 613 737
rect 555 728 567 731
rect 337 700 567 728
rect 337 697 349 700
rect 291 691 349 697
rect 555 697 567 700
rect 601 697 613 731
rect 555 691 613 697
rect 731 731 756 737
rect 731 697 743 731
rect 731 691 756 697
rect 750 688 756 691
rect 808 688 814 740
rect 27 663 85 669
rect 27 629 39 663
rect 73 660 85 663
rect 203 663 261 669
rect 203 660 215 663
rect 73 632 215 660
rect 73 629 85 632
rect 27 623 85 629
rect 203 629 215 632
rect 249 629 261 663
rect 203 623 261 629
rect 247 527 305 533
rect 247 493 259 527
rect 293 524 305 527
rect 750 524 756 536
rect 293 496 756 524
rect 293 493 305 496
rect 247 487 305 493
rect 750 484 756 496
rect 808 484 814 536
rect 159 459 217 465
rect 159 425 171 459
rect 205 456 217 459
rect 382 456 388 468
rect 440 465 446 468
rect 440 459 481 465
rect 205 428 388 456
rect 205 425 217 428
rect 159 419 217 425
rect 382 416 388 428
rect 469 425 481 459
rect 440 419 481 425
rect 440 416 446 419
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 164 320 170 332
rect 335 323 393 329
rect 335 320 347 323
rect 164 292 347 320
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 292
rect 335 289 347 292
rect 381 289 393 323
rect 335 283 393 289
rect 555 323 613 329
rect 555 289 567 323
rect 601 320 613 323
rect 687 323 745 329
rect 687 320 699 323
rect 601 292 699 320
rect 601 289 613 292
rect 555 283 613 289
rect 687 289 699 292
rect 733 289 745 323
rect 687 283 745 289
rect 291 187 349 193
rect 291 153 303 187
rect 337 184 349 187
rect 467 187 525 193
rect 467 184 479 187
rect 337 156 479 184
rect 337 153 349 156
rect 291 147 349 153
rect 467 153 479 156
rect 513 153 525 187
rect 467 147 525 153
rect 750 125 756 128
rect 27 119 85 125
rect 27 85 39 119
rect 73 116 85 119
rect 379 119 437 125
rect 379 116 391 119
rect 73 88 391 116
rect 73 85 85 88
rect 27 79 85 85
rect 379 85 391 88
rect 425 116 437 119
rect 555 119 613 125
rect 555 116 567 119
rect 425 88 567 116
rect 425 85 437 88
rect 379 79 437 85
rect 555 85 567 88
rect 601 85 613 119
rect 555 79 613 85
rect 731 119 756 125
rect 731 85 743 119
rect 731 79 756 85
rect 750 76 756 79
rect 808 76 814 128
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< via1 >>
rect 756 731 808 740
rect 756 697 777 731
rect 777 697 808 731
rect 756 688 808 697
rect 756 484 808 536
rect 388 459 440 468
rect 388 425 435 459
rect 435 425 440 459
rect 388 416 440 425
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 756 119 808 128
rect 756 85 777 119
rect 777 85 808 119
rect 756 76 808 85
<< metal2 >>
rect 756 740 808 746
rect 756 536 808 688
rect 112 332 164 506
rect 388 468 440 506
rect 388 310 440 416
rect 112 274 164 280
rect 756 128 808 484
rect 756 70 808 76
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_1
timestamp 0
transform 1 0 100 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_2
timestamp 0
transform 1 0 188 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_z
timestamp 0
transform 1 0 276 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_1
timestamp 0
transform 1 0 364 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_2
timestamp 0
transform 1 0 452 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_z
timestamp 0
transform 1 0 276 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 716 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 716 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_CASE8Q  reset1
timestamp 0
transform 1 0 364 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset2
timestamp 0
transform 1 0 452 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_9VGL7C  set1
timestamp 0
transform 1 0 100 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  set2
timestamp 0
transform 1 0 188 0 1 140
box -73 -76 73 76
<< labels >>
rlabel metal2 112 274 164 506 0 A
port 1 nsew signal input
rlabel metal2 388 310 440 506 0 B
port 2 nsew signal input
rlabel metal2 756 70 808 746 0 Z
port 3 nsew signal output
rlabel metal1 0 768 828 864 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 828 48 0 VGND
port 5 nsew ground bidirectional
rlabel locali 584 136 584 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 828 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
