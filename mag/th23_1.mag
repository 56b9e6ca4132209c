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
rect 39 561 73 697
rect 215 663 249 691
rect 215 561 249 629
rect 303 561 337 697
rect 567 561 601 768
rect 655 595 689 691
rect 743 663 777 691
rect 743 561 777 629
rect 831 595 865 691
rect 171 459 205 475
rect 171 391 205 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 493
rect 435 459 469 475
rect 435 323 469 425
rect 611 459 645 475
rect 611 409 645 425
rect 787 459 821 475
rect 523 323 557 357
rect 259 273 293 289
rect 523 273 557 289
rect 699 323 733 357
rect 787 323 821 425
rect 919 323 953 697
rect 1007 512 1041 768
rect 1095 512 1129 697
rect 1051 459 1085 475
rect 1051 323 1085 425
rect 699 273 733 289
rect 39 86 73 153
rect 127 48 161 178
rect 215 86 249 153
rect 303 119 337 178
rect 391 86 425 153
rect 479 119 513 178
rect 567 86 601 153
rect 655 48 689 178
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
rect 39 697 73 731
rect 303 697 337 731
rect 215 629 249 663
rect 919 697 953 731
rect 655 561 689 595
rect 743 629 777 663
rect 831 561 865 595
rect 259 493 293 527
rect 171 357 205 391
rect 83 289 117 323
rect 611 425 645 459
rect 435 289 469 323
rect 523 357 557 391
rect 699 357 733 391
rect 787 289 821 323
rect 1095 697 1129 731
rect 919 289 953 323
rect 1051 289 1085 323
rect 39 153 73 187
rect 215 153 249 187
rect 303 85 337 119
rect 391 153 425 187
rect 479 85 513 119
rect 567 153 601 187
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
rect 27 731 85 737
rect 27 697 39 731
rect 73 728 85 731
rect 291 731 349 737
rect 291 728 303 731
rect 73 700 303 728
rect 73 697 85 700
rect 27 691 85 697
rect 291 697 303 700
rect 337 728 349 731
rect 907 731 965 737
rect 907 728 919 731
rect 337 700 919 728
rect 337 697 349 700
rect 291 691 349 697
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
rect 203 663 261 669
rect 203 629 215 663
rect 249 660 261 663
rect 731 663 789 669
rect 731 660 743 663
rect 249 632 743 660
rect 249 629 261 632
rect 203 623 261 629
rect 731 629 743 632
rect 777 629 789 663
rect 731 623 789 629
rect 643 595 701 601
rect 643 561 655 595
rect 689 592 701 595
rect 819 595 877 601
rect 819 592 831 595
rect 689 564 831 592
rect 689 561 701 564
rect 643 555 701 561
rect 819 561 831 564
rect 865 561 877 595
rect 819 555 877 561
rect 106 484 112 536
rect 164 524 170 536
rect 247 527 305 533
rect 247 524 259 527
rect 164 496 259 524
rect 164 484 170 496
rect 247 493 259 496
rect 293 493 305 527
rect 247 487 305 493
rect 599 459 657 465
rect 599 425 611 459
rect 645 456 657 459
rect 1026 456 1032 468
rect 645 428 1032 456
rect 645 425 657 428
rect 599 419 657 425
rect 1026 416 1032 428
rect 1084 416 1090 468
rect 198 397 204 400
rect 159 391 204 397
rect 159 357 171 391
rect 256 388 262 400
rect 511 391 569 397
rect 511 388 523 391
rect 256 360 523 388
rect 159 351 204 357
rect 198 348 204 351
rect 256 348 262 360
rect 511 357 523 360
rect 557 388 569 391
rect 687 391 745 397
rect 687 388 699 391
rect 557 360 699 388
rect 557 357 569 360
rect 511 351 569 357
rect 687 357 699 360
rect 733 357 745 391
rect 687 351 745 357
rect 71 323 129 329
rect 71 289 83 323
rect 117 320 129 323
rect 290 320 296 332
rect 117 292 296 320
rect 117 289 129 292
rect 71 283 129 289
rect 290 280 296 292
rect 348 320 354 332
rect 423 323 481 329
rect 423 320 435 323
rect 348 292 435 320
rect 348 280 354 292
rect 423 289 435 292
rect 469 320 481 323
rect 775 323 833 329
rect 775 320 787 323
rect 469 292 787 320
rect 469 289 481 292
rect 423 283 481 289
rect 775 289 787 292
rect 821 289 833 323
rect 775 283 833 289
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
rect 203 187 261 193
rect 203 184 215 187
rect 73 156 215 184
rect 73 153 85 156
rect 27 147 85 153
rect 203 153 215 156
rect 249 153 261 187
rect 203 147 261 153
rect 379 187 437 193
rect 379 153 391 187
rect 425 184 437 187
rect 555 187 613 193
rect 555 184 567 187
rect 425 156 567 184
rect 425 153 437 156
rect 379 147 437 153
rect 555 153 567 156
rect 601 153 613 187
rect 555 147 613 153
rect 291 119 349 125
rect 291 85 303 119
rect 337 116 349 119
rect 467 119 525 125
rect 467 116 479 119
rect 337 88 479 116
rect 337 85 349 88
rect 291 79 349 85
rect 467 85 479 88
rect 513 116 525 119
rect 819 119 877 125
rect 819 116 831 119
rect 513 88 831 116
rect 513 85 525 88
rect 467 79 525 85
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
rect 112 484 164 536
rect 1032 416 1084 468
rect 204 391 256 400
rect 204 357 205 391
rect 205 357 256 391
rect 204 348 256 357
rect 296 280 348 332
rect 1032 76 1084 128
<< metal2 >>
rect 1032 740 1084 746
rect 112 536 164 542
rect 112 310 164 484
rect 204 400 256 506
rect 204 310 256 348
rect 296 332 348 506
rect 296 274 348 280
rect 1032 468 1084 688
rect 1032 128 1084 416
rect 1032 70 1084 76
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_1
timestamp 0
transform 1 0 276 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_2
timestamp 0
transform 1 0 100 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_3
timestamp 0
transform 1 0 188 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_4
timestamp 0
transform 1 0 804 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_5
timestamp 0
transform 1 0 716 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_z
timestamp 0
transform 1 0 628 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 452 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 540 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 628 0 1 132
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
transform 1 0 364 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset2
timestamp 0
transform 1 0 452 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset3
timestamp 0
transform 1 0 540 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 276 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set2
timestamp 0
transform 1 0 100 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set3
timestamp 0
transform 1 0 188 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set4
timestamp 0
transform 1 0 804 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set5
timestamp 0
transform 1 0 716 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 112 310 164 542 0 A
port 1 nsew signal input
rlabel metal2 296 274 348 506 0 B
port 2 nsew signal input
rlabel metal2 204 310 256 506 0 C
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
