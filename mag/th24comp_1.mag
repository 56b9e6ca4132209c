magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2676 2141
rect -1260 -1308 2640 -860
<< nwell >>
rect -36 400 1416 881
<< psubdiff >>
rect 0 17 1380 29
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -29 1380 -17
<< nsubdiff >>
rect 0 833 1380 845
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
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1380 833
rect 0 787 1380 799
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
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
rect 1225 799 1259 833
rect 1317 799 1351 833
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
rect 349 475 379 493
rect 337 459 391 475
rect 337 425 347 459
rect 381 425 391 459
rect 337 409 391 425
rect 249 323 303 339
rect 249 289 259 323
rect 293 289 303 323
rect 249 273 303 289
rect 261 187 291 273
rect 349 187 379 409
rect 569 339 599 493
rect 657 475 687 493
rect 645 459 699 475
rect 645 425 655 459
rect 689 425 699 459
rect 645 409 699 425
rect 557 323 611 339
rect 557 289 567 323
rect 601 289 611 323
rect 557 273 611 289
rect 569 187 599 273
rect 657 187 687 409
rect 745 339 775 493
rect 833 475 863 493
rect 821 459 875 475
rect 821 425 831 459
rect 865 425 875 459
rect 821 409 875 425
rect 733 323 787 339
rect 733 289 743 323
rect 777 289 787 323
rect 733 273 787 289
rect 745 187 775 273
rect 833 187 863 409
rect 921 339 951 493
rect 1185 475 1215 503
rect 1173 459 1227 475
rect 1173 425 1183 459
rect 1217 425 1227 459
rect 1173 409 1227 425
rect 909 323 963 339
rect 909 289 919 323
rect 953 289 963 323
rect 909 273 963 289
rect 921 187 951 273
rect 1185 263 1215 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 347 425 381 459
rect 259 289 293 323
rect 655 425 689 459
rect 567 289 601 323
rect 831 425 865 459
rect 743 289 777 323
rect 1183 425 1217 459
rect 919 289 953 323
<< locali >>
rect 0 833 1380 864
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
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1380 833
rect 0 768 1380 799
rect 39 561 73 768
rect 215 663 249 671
rect 215 561 249 629
rect 391 561 425 768
rect 523 561 557 768
rect 875 561 909 697
rect 963 663 997 671
rect 963 561 997 629
rect 171 459 205 475
rect 171 409 205 425
rect 347 459 381 493
rect 347 409 381 425
rect 655 459 689 475
rect 655 409 689 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 357
rect 259 273 293 289
rect 567 323 601 339
rect 567 273 601 289
rect 743 323 777 493
rect 831 459 865 475
rect 831 391 865 425
rect 1051 459 1085 697
rect 1139 512 1173 768
rect 1227 512 1261 697
rect 743 273 777 289
rect 919 323 953 339
rect 919 273 953 289
rect 39 86 73 153
rect 127 48 161 178
rect 215 86 249 153
rect 303 119 337 178
rect 391 86 425 153
rect 523 86 557 153
rect 611 119 645 178
rect 699 86 733 153
rect 787 119 821 178
rect 875 86 909 153
rect 963 48 997 178
rect 1051 119 1085 425
rect 1183 459 1217 475
rect 1183 409 1217 425
rect 1139 48 1173 254
rect 1227 119 1261 254
rect 0 17 1380 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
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
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 215 629 249 663
rect 875 697 909 731
rect 1051 697 1085 731
rect 963 629 997 663
rect 347 493 381 527
rect 171 425 205 459
rect 743 493 777 527
rect 655 425 689 459
rect 259 357 293 391
rect 83 289 117 323
rect 567 289 601 323
rect 831 357 865 391
rect 1227 697 1261 731
rect 1051 425 1085 459
rect 919 289 953 323
rect 39 153 73 187
rect 215 153 249 187
rect 303 85 337 119
rect 391 153 425 187
rect 523 153 557 187
rect 611 85 645 119
rect 699 153 733 187
rect 787 85 821 119
rect 875 153 909 187
rect 1183 425 1217 459
rect 1051 85 1085 119
rect 1227 85 1261 119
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
<< metal1 >>
rect 0 833 1380 864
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
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1380 833
rect 0 768 1380 799
rect 863 731 921 737
rect 863 697 875 731
rect 909 728 921 731
rect 1039 731 1097 737
rect 1039 728 1051 731
rect 909 700 1051 728
rect 909 697 921 700
rect 863 691 921 697
rect 1039 697 1051 700
rect 1085 697 1097 731
rect 1039 691 1097 697
rect 1210 688 1216 740
rect 1268 688 1274 740
rect 203 663 261 669
rect 203 629 215 663
rect 249 660 261 663
rect 951 663 1009 669
rect 951 660 963 663
rect 249 632 963 660
rect 249 629 261 632
rect 203 623 261 629
rect 951 629 963 632
rect 997 629 1009 663
rect 951 623 1009 629
rect 382 533 388 536
rect 335 527 388 533
rect 335 493 347 527
rect 381 493 388 527
rect 335 487 388 493
rect 382 484 388 487
rect 440 524 446 536
rect 731 527 789 533
rect 731 524 743 527
rect 440 496 743 524
rect 440 484 446 496
rect 731 493 743 496
rect 777 493 789 527
rect 731 487 789 493
rect 159 459 217 465
rect 159 425 171 459
rect 205 456 217 459
rect 474 456 480 468
rect 205 428 480 456
rect 205 425 217 428
rect 159 419 217 425
rect 474 416 480 428
rect 532 456 538 468
rect 643 459 701 465
rect 643 456 655 459
rect 532 428 655 456
rect 532 416 538 428
rect 643 425 655 428
rect 689 425 701 459
rect 643 419 701 425
rect 1039 459 1097 465
rect 1039 425 1051 459
rect 1085 456 1097 459
rect 1171 459 1229 465
rect 1171 456 1183 459
rect 1085 428 1183 456
rect 1085 425 1097 428
rect 1039 419 1097 425
rect 1171 425 1183 428
rect 1217 425 1229 459
rect 1171 419 1229 425
rect 290 397 296 400
rect 247 391 296 397
rect 247 357 259 391
rect 293 357 296 391
rect 247 351 296 357
rect 290 348 296 351
rect 348 388 354 400
rect 819 391 877 397
rect 819 388 831 391
rect 348 360 831 388
rect 348 348 354 360
rect 819 357 831 360
rect 865 357 877 391
rect 819 351 877 357
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 164 320 170 332
rect 555 323 613 329
rect 555 320 567 323
rect 164 292 567 320
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 292
rect 555 289 567 292
rect 601 289 613 323
rect 555 283 613 289
rect 907 323 965 329
rect 907 289 919 323
rect 953 320 965 323
rect 1210 320 1216 332
rect 953 292 1216 320
rect 953 289 965 292
rect 907 283 965 289
rect 1210 280 1216 292
rect 1268 280 1274 332
rect 27 187 85 193
rect 27 153 39 187
rect 73 184 85 187
rect 203 187 261 193
rect 203 184 215 187
rect 73 156 215 184
rect 73 153 85 156
rect 27 147 85 153
rect 203 153 215 156
rect 249 184 261 187
rect 379 187 437 193
rect 379 184 391 187
rect 249 156 391 184
rect 249 153 261 156
rect 203 147 261 153
rect 379 153 391 156
rect 425 153 437 187
rect 379 147 437 153
rect 511 187 569 193
rect 511 153 523 187
rect 557 184 569 187
rect 687 187 745 193
rect 687 184 699 187
rect 557 156 699 184
rect 557 153 569 156
rect 511 147 569 153
rect 687 153 699 156
rect 733 184 745 187
rect 863 187 921 193
rect 863 184 875 187
rect 733 156 875 184
rect 733 153 745 156
rect 687 147 745 153
rect 863 153 875 156
rect 909 153 921 187
rect 863 147 921 153
rect 291 119 349 125
rect 291 85 303 119
rect 337 116 349 119
rect 599 119 657 125
rect 599 116 611 119
rect 337 88 611 116
rect 337 85 349 88
rect 291 79 349 85
rect 599 85 611 88
rect 645 116 657 119
rect 775 119 833 125
rect 775 116 787 119
rect 645 88 787 116
rect 645 85 657 88
rect 599 79 657 85
rect 775 85 787 88
rect 821 116 833 119
rect 1039 119 1097 125
rect 1039 116 1051 119
rect 821 88 1051 116
rect 821 85 833 88
rect 775 79 833 85
rect 1039 85 1051 88
rect 1085 85 1097 119
rect 1039 79 1097 85
rect 1210 76 1216 128
rect 1268 76 1274 128
rect 0 17 1380 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< via1 >>
rect 1216 731 1268 740
rect 1216 697 1227 731
rect 1227 697 1261 731
rect 1261 697 1268 731
rect 1216 688 1268 697
rect 388 484 440 536
rect 480 416 532 468
rect 296 348 348 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 1216 280 1268 332
rect 1216 119 1268 128
rect 1216 85 1227 119
rect 1227 85 1261 119
rect 1261 85 1268 119
rect 1216 76 1268 85
<< metal2 >>
rect 1216 740 1268 746
rect 388 536 440 542
rect 112 332 164 506
rect 296 400 348 506
rect 296 310 348 348
rect 388 310 440 484
rect 480 468 532 506
rect 480 310 532 416
rect 1216 332 1268 688
rect 112 274 164 280
rect 1216 128 1268 280
rect 1216 70 1268 76
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_1
timestamp 0
transform 1 0 276 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_2
timestamp 0
transform 1 0 364 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_3
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_4
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_z
timestamp 0
transform 1 0 936 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 848 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 760 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 672 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_4
timestamp 0
transform 1 0 584 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 936 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 1200 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 1200 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 848 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 760 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 672 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset4
timestamp 0
transform 1 0 584 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 276 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set2
timestamp 0
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set3
timestamp 0
transform 1 0 188 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set4
timestamp 0
transform 1 0 100 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 296 310 348 506 0 A
port 1 nsew signal input
rlabel metal2 388 310 440 542 0 B
port 2 nsew signal input
rlabel metal2 480 310 532 506 0 C
port 3 nsew signal input
rlabel metal2 112 274 164 506 0 D
port 4 nsew signal input
rlabel metal2 1216 70 1268 746 0 Z
port 5 nsew signal output
rlabel metal1 0 768 1380 864 0 VPWR
port 6 nsew power bidirectional
rlabel metal1 0 -48 1380 48 0 VGND
port 7 nsew ground bidirectional
rlabel locali 1068 136 1068 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 1380 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
