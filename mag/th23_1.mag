magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2492 2141
rect -1260 -1308 2456 -860
<< nwell >>
rect -36 400 1232 881
<< psubdiff >>
rect 0 17 1196 29
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -29 1196 -17
<< nsubdiff >>
rect 0 833 1196 845
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 787 1196 799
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
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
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
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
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
rect 85 187 115 273
rect 173 187 203 409
rect 261 339 291 513
rect 349 339 379 513
rect 437 475 467 513
rect 425 459 479 475
rect 425 425 435 459
rect 469 425 479 459
rect 425 409 479 425
rect 249 323 391 339
rect 249 289 259 323
rect 293 289 391 323
rect 249 273 391 289
rect 261 187 291 273
rect 349 187 379 273
rect 437 187 467 409
rect 525 339 555 513
rect 613 475 643 513
rect 601 459 655 475
rect 601 425 611 459
rect 645 425 655 459
rect 601 409 655 425
rect 513 323 567 339
rect 513 289 523 323
rect 557 289 567 323
rect 513 273 567 289
rect 525 187 555 273
rect 613 187 643 409
rect 701 339 731 513
rect 789 475 819 513
rect 1053 475 1083 503
rect 777 459 831 475
rect 777 425 787 459
rect 821 425 831 459
rect 777 409 831 425
rect 1041 459 1095 475
rect 1041 425 1051 459
rect 1085 425 1095 459
rect 1041 409 1095 425
rect 689 323 743 339
rect 689 289 699 323
rect 733 289 743 323
rect 689 273 743 289
rect 701 187 731 273
rect 789 187 819 409
rect 1053 263 1083 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 435 425 469 459
rect 259 289 293 323
rect 611 425 645 459
rect 523 289 557 323
rect 787 425 821 459
rect 1051 425 1085 459
rect 699 289 733 323
<< locali >>
rect 0 833 1196 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 768 1196 799
rect 39 663 73 691
rect 39 561 73 629
rect 127 561 161 697
rect 215 561 249 768
rect 303 561 337 697
rect 479 663 513 691
rect 479 561 513 629
rect 567 561 601 697
rect 831 561 865 768
rect 171 459 205 475
rect 171 409 205 425
rect 435 459 469 475
rect 435 409 469 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 357
rect 259 273 293 289
rect 523 323 557 493
rect 611 459 645 475
rect 787 459 821 475
rect 611 323 645 425
rect 699 323 733 425
rect 787 391 821 425
rect 523 273 557 289
rect 699 273 733 289
rect 919 323 953 697
rect 1007 512 1041 768
rect 1095 512 1129 697
rect 1051 459 1085 475
rect 1051 323 1085 425
rect 39 86 73 153
rect 127 119 161 178
rect 303 48 337 178
rect 391 86 425 153
rect 479 48 513 178
rect 567 86 601 153
rect 655 119 689 178
rect 743 86 777 153
rect 831 119 865 178
rect 919 119 953 289
rect 1007 48 1041 254
rect 1095 119 1129 254
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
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
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 127 697 161 731
rect 39 629 73 663
rect 303 697 337 731
rect 567 697 601 731
rect 479 629 513 663
rect 919 697 953 731
rect 523 493 557 527
rect 171 425 205 459
rect 435 425 469 459
rect 259 357 293 391
rect 83 289 117 323
rect 611 289 645 323
rect 699 425 733 459
rect 787 357 821 391
rect 1095 697 1129 731
rect 919 289 953 323
rect 1051 289 1085 323
rect 39 153 73 187
rect 127 85 161 119
rect 391 153 425 187
rect 567 153 601 187
rect 655 85 689 119
rect 743 153 777 187
rect 831 85 865 119
rect 919 85 953 119
rect 1095 85 1129 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
<< metal1 >>
rect 0 833 1196 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 768 1196 799
rect 115 731 173 737
rect 115 697 127 731
rect 161 728 173 731
rect 291 731 349 737
rect 291 728 303 731
rect 161 700 303 728
rect 161 697 173 700
rect 115 691 173 697
rect 291 697 303 700
rect 337 697 349 731
rect 291 691 349 697
rect 555 731 613 737
rect 555 697 567 731
rect 601 728 613 731
rect 907 731 965 737
rect 907 728 919 731
rect 601 700 919 728
rect 601 697 613 700
rect 555 691 613 697
rect 907 697 919 700
rect 953 697 965 731
rect 907 691 965 697
rect 1026 688 1032 740
rect 1084 737 1090 740
rect 1084 731 1141 737
rect 1084 697 1095 731
rect 1129 697 1141 731
rect 1084 691 1141 697
rect 1084 688 1090 691
rect 27 663 85 669
rect 27 629 39 663
rect 73 660 85 663
rect 467 663 525 669
rect 467 660 479 663
rect 73 632 479 660
rect 73 629 85 632
rect 27 623 85 629
rect 467 629 479 632
rect 513 629 525 663
rect 467 623 525 629
rect 511 527 569 533
rect 511 493 523 527
rect 557 524 569 527
rect 1026 524 1032 536
rect 557 496 1032 524
rect 557 493 569 496
rect 511 487 569 493
rect 1026 484 1032 496
rect 1084 484 1090 536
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
rect 469 456 481 459
rect 687 459 745 465
rect 687 456 699 459
rect 469 428 699 456
rect 469 425 481 428
rect 440 419 481 425
rect 687 425 699 428
rect 733 425 745 459
rect 687 419 745 425
rect 440 416 446 419
rect 290 397 296 400
rect 247 391 296 397
rect 247 357 259 391
rect 293 357 296 391
rect 247 351 296 357
rect 290 348 296 351
rect 348 388 354 400
rect 775 391 833 397
rect 775 388 787 391
rect 348 360 787 388
rect 348 348 354 360
rect 775 357 787 360
rect 821 357 833 391
rect 775 351 833 357
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 164 320 170 332
rect 599 323 657 329
rect 599 320 611 323
rect 164 292 611 320
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 292
rect 599 289 611 292
rect 645 289 657 323
rect 599 283 657 289
rect 907 323 965 329
rect 907 289 919 323
rect 953 320 965 323
rect 1039 323 1097 329
rect 1039 320 1051 323
rect 953 292 1051 320
rect 953 289 965 292
rect 907 283 965 289
rect 1039 289 1051 292
rect 1085 289 1097 323
rect 1039 283 1097 289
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
rect 555 187 613 193
rect 555 153 567 187
rect 601 184 613 187
rect 731 187 789 193
rect 731 184 743 187
rect 601 156 743 184
rect 601 153 613 156
rect 555 147 613 153
rect 731 153 743 156
rect 777 153 789 187
rect 731 147 789 153
rect 115 119 173 125
rect 115 85 127 119
rect 161 116 173 119
rect 643 119 701 125
rect 643 116 655 119
rect 161 88 655 116
rect 161 85 173 88
rect 115 79 173 85
rect 643 85 655 88
rect 689 116 701 119
rect 819 119 877 125
rect 819 116 831 119
rect 689 88 831 116
rect 689 85 701 88
rect 643 79 701 85
rect 819 85 831 88
rect 865 116 877 119
rect 907 119 965 125
rect 907 116 919 119
rect 865 88 919 116
rect 865 85 877 88
rect 819 79 877 85
rect 907 85 919 88
rect 953 85 965 119
rect 907 79 965 85
rect 1026 76 1032 128
rect 1084 125 1090 128
rect 1084 119 1141 125
rect 1084 85 1095 119
rect 1129 85 1141 119
rect 1084 79 1141 85
rect 1084 76 1090 79
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< via1 >>
rect 1032 688 1084 740
rect 1032 484 1084 536
rect 388 459 440 468
rect 388 425 435 459
rect 435 425 440 459
rect 388 416 440 425
rect 296 348 348 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 1032 76 1084 128
<< metal2 >>
rect 1032 740 1084 746
rect 1032 536 1084 688
rect 112 332 164 506
rect 296 400 348 506
rect 296 310 348 348
rect 388 468 440 506
rect 388 310 440 416
rect 112 274 164 280
rect 1032 128 1084 484
rect 1032 70 1084 76
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_1
timestamp 0
transform 1 0 100 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_2
timestamp 0
transform 1 0 452 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_3
timestamp 0
transform 1 0 364 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_4
timestamp 0
transform 1 0 188 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_5
timestamp 0
transform 1 0 276 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_z
timestamp 0
transform 1 0 540 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 628 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 716 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 804 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 540 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 1068 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 1068 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_CASE8Q  reset1
timestamp 0
transform 1 0 628 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset2
timestamp 0
transform 1 0 716 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset3
timestamp 0
transform 1 0 804 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 100 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set2
timestamp 0
transform 1 0 452 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set3
timestamp 0
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set4
timestamp 0
transform 1 0 188 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set5
timestamp 0
transform 1 0 276 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 112 274 164 506 0 A
port 1 nsew signal input
rlabel metal2 388 310 440 506 0 B
port 2 nsew signal input
rlabel metal2 296 310 348 506 0 C
port 3 nsew signal input
rlabel metal2 1032 70 1084 746 0 Z
port 4 nsew signal output
rlabel metal1 0 768 1196 864 0 VPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 1196 48 0 VGND
port 6 nsew ground bidirectional
rlabel locali 936 136 936 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 1196 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
