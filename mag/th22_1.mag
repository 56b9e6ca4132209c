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
rect 173 339 203 513
rect 261 475 291 513
rect 249 459 303 475
rect 249 425 259 459
rect 293 425 303 459
rect 249 409 303 425
rect 73 323 215 339
rect 73 289 83 323
rect 117 289 215 323
rect 73 273 215 289
rect 85 203 115 273
rect 173 203 203 273
rect 261 203 291 409
rect 349 339 379 513
rect 437 475 467 513
rect 701 475 731 503
rect 425 459 479 475
rect 425 425 435 459
rect 469 425 479 459
rect 425 409 479 425
rect 689 459 743 475
rect 689 425 699 459
rect 733 425 743 459
rect 689 409 743 425
rect 337 323 391 339
rect 337 289 347 323
rect 381 289 391 323
rect 337 273 391 289
rect 349 203 379 273
rect 437 203 467 409
rect 701 263 731 409
<< polycont >>
rect 259 425 293 459
rect 83 289 117 323
rect 435 425 469 459
rect 699 425 733 459
rect 347 289 381 323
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
rect 127 561 161 697
rect 303 561 337 768
rect 391 663 425 691
rect 391 561 425 629
rect 479 561 513 697
rect 259 459 293 475
rect 435 459 469 475
rect 83 323 117 339
rect 259 323 293 425
rect 347 323 381 425
rect 435 323 469 425
rect 567 323 601 697
rect 655 512 689 768
rect 743 512 777 697
rect 699 459 733 475
rect 699 323 733 425
rect 83 273 117 289
rect 347 273 381 289
rect 39 93 73 153
rect 127 119 161 187
rect 303 48 337 187
rect 391 93 425 153
rect 479 119 513 187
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
rect 127 697 161 731
rect 39 629 73 663
rect 479 697 513 731
rect 391 629 425 663
rect 567 697 601 731
rect 83 289 117 323
rect 259 289 293 323
rect 347 425 381 459
rect 435 289 469 323
rect 743 697 777 731
rect 567 289 601 323
rect 699 289 733 323
rect 39 153 73 187
rect 127 85 161 119
rect 391 153 425 187
rect 479 85 513 119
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
rect 115 731 173 737
rect 115 697 127 731
rect 161 728 173 731
rect 467 731 525 737
rect 467 728 479 731
rect 161 700 479 728
rect 161 697 173 700
rect 115 691 173 697
rect 467 697 479 700
rect 513 728 525 731
rect 555 731 613 737
rect 555 728 567 731
rect 513 700 567 728
rect 513 697 525 700
rect 467 691 525 697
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
rect 379 663 437 669
rect 379 660 391 663
rect 73 632 391 660
rect 73 629 85 632
rect 27 623 85 629
rect 379 629 391 632
rect 425 629 437 663
rect 379 623 437 629
rect 335 459 393 465
rect 335 425 347 459
rect 381 456 393 459
rect 750 456 756 468
rect 381 428 756 456
rect 381 425 393 428
rect 335 419 393 425
rect 750 416 756 428
rect 808 416 814 468
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 332
rect 290 329 296 332
rect 247 323 296 329
rect 247 289 259 323
rect 293 289 296 323
rect 247 283 296 289
rect 290 280 296 283
rect 348 320 354 332
rect 423 323 481 329
rect 423 320 435 323
rect 348 292 435 320
rect 348 280 354 292
rect 423 289 435 292
rect 469 289 481 323
rect 423 283 481 289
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
rect 27 187 85 193
rect 27 153 39 187
rect 73 184 85 187
rect 379 187 437 193
rect 379 184 391 187
rect 73 156 391 184
rect 73 153 85 156
rect 27 147 85 153
rect 379 153 391 156
rect 425 153 437 187
rect 379 147 437 153
rect 750 125 756 128
rect 115 119 173 125
rect 115 85 127 119
rect 161 116 173 119
rect 467 119 525 125
rect 467 116 479 119
rect 161 88 479 116
rect 161 85 173 88
rect 115 79 173 85
rect 467 85 479 88
rect 513 116 525 119
rect 555 119 613 125
rect 555 116 567 119
rect 513 88 567 116
rect 513 85 525 88
rect 467 79 525 85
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
rect 756 416 808 468
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 296 280 348 332
rect 756 119 808 128
rect 756 85 777 119
rect 777 85 808 119
rect 756 76 808 85
<< metal2 >>
rect 756 740 808 746
rect 112 332 164 506
rect 112 274 164 280
rect 296 332 348 506
rect 296 274 348 280
rect 756 468 808 688
rect 756 128 808 416
rect 756 70 808 76
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_1
timestamp 0
transform 1 0 100 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_2
timestamp 0
transform 1 0 452 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_z
timestamp 0
transform 1 0 364 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_1
timestamp 0
transform 1 0 100 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_2
timestamp 0
transform 1 0 452 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  hold1_z
timestamp 0
transform 1 0 364 0 1 140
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
transform 1 0 188 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset2
timestamp 0
transform 1 0 276 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_9VGL7C  set1
timestamp 0
transform 1 0 188 0 1 140
box -73 -76 73 76
use sky130_fd_pr__nfet_01v8_9VGL7C  set2
timestamp 0
transform 1 0 276 0 1 140
box -73 -76 73 76
<< labels >>
rlabel metal2 112 274 164 506 0 A
port 1 nsew signal input
rlabel metal2 296 274 348 506 0 B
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
