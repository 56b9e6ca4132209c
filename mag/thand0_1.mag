magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2768 2141
rect -1260 -1308 2732 -860
<< nwell >>
rect -36 400 1508 881
<< psubdiff >>
rect 0 17 1472 29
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -29 1472 -17
<< nsubdiff >>
rect 0 833 1472 845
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
rect 1351 799 1409 833
rect 1443 799 1472 833
rect 0 787 1472 799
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
rect 1409 -17 1443 17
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
rect 1409 799 1443 833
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
rect 437 339 467 493
rect 657 339 687 493
rect 745 475 775 493
rect 733 459 787 475
rect 733 425 743 459
rect 777 425 787 459
rect 733 409 787 425
rect 425 323 479 339
rect 425 289 435 323
rect 469 289 479 323
rect 425 273 479 289
rect 645 323 699 339
rect 645 289 655 323
rect 689 289 699 323
rect 645 273 699 289
rect 437 187 467 273
rect 657 187 687 273
rect 745 187 775 409
rect 833 339 863 493
rect 921 475 951 493
rect 909 459 963 475
rect 909 425 919 459
rect 953 425 963 459
rect 909 409 963 425
rect 821 323 875 339
rect 821 289 831 323
rect 865 289 875 323
rect 821 273 875 289
rect 833 187 863 273
rect 921 187 951 409
rect 1009 339 1039 493
rect 1273 475 1303 503
rect 1261 459 1315 475
rect 1261 425 1271 459
rect 1305 425 1315 459
rect 1261 409 1315 425
rect 997 323 1051 339
rect 997 289 1007 323
rect 1041 289 1051 323
rect 997 273 1051 289
rect 1009 187 1039 273
rect 1273 263 1303 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 347 425 381 459
rect 259 289 293 323
rect 743 425 777 459
rect 435 289 469 323
rect 655 289 689 323
rect 919 425 953 459
rect 831 289 865 323
rect 1271 425 1305 459
rect 1007 289 1041 323
<< locali >>
rect 0 833 1472 864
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
rect 1351 799 1409 833
rect 1443 799 1472 833
rect 0 768 1472 799
rect 39 663 73 671
rect 39 561 73 629
rect 215 561 249 697
rect 303 561 337 768
rect 391 561 425 697
rect 479 663 513 671
rect 479 561 513 629
rect 611 561 645 768
rect 963 561 997 697
rect 1051 663 1085 671
rect 1051 561 1085 629
rect 171 459 205 475
rect 171 409 205 425
rect 347 459 381 475
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 357
rect 347 323 381 425
rect 435 323 469 493
rect 743 459 777 475
rect 259 273 293 289
rect 435 273 469 289
rect 655 323 689 425
rect 743 391 777 425
rect 919 459 953 493
rect 919 409 953 425
rect 1139 459 1173 697
rect 1227 512 1261 768
rect 1315 512 1349 697
rect 655 273 689 289
rect 831 323 865 339
rect 831 273 865 289
rect 1007 323 1041 339
rect 1007 273 1041 289
rect 39 48 73 178
rect 127 86 161 153
rect 215 48 249 178
rect 391 119 425 178
rect 479 86 513 153
rect 611 86 645 153
rect 699 119 733 178
rect 787 86 821 153
rect 875 119 909 178
rect 963 86 997 153
rect 1051 48 1085 178
rect 1139 119 1173 425
rect 1271 459 1305 475
rect 1271 409 1305 425
rect 1227 48 1261 254
rect 1315 119 1349 254
rect 0 17 1472 48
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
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
rect 1409 799 1443 833
rect 215 697 249 731
rect 39 629 73 663
rect 391 697 425 731
rect 479 629 513 663
rect 963 697 997 731
rect 1139 697 1173 731
rect 1051 629 1085 663
rect 435 493 469 527
rect 171 425 205 459
rect 259 357 293 391
rect 83 289 117 323
rect 347 289 381 323
rect 919 493 953 527
rect 655 425 689 459
rect 1315 697 1349 731
rect 1139 425 1173 459
rect 743 357 777 391
rect 831 289 865 323
rect 1007 289 1041 323
rect 127 153 161 187
rect 391 85 425 119
rect 479 153 513 187
rect 611 153 645 187
rect 699 85 733 119
rect 787 153 821 187
rect 875 85 909 119
rect 963 153 997 187
rect 1271 425 1305 459
rect 1139 85 1173 119
rect 1315 85 1349 119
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
rect 1409 -17 1443 17
<< metal1 >>
rect 0 833 1472 864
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
rect 1351 799 1409 833
rect 1443 799 1472 833
rect 0 768 1472 799
rect 203 731 261 737
rect 203 697 215 731
rect 249 728 261 731
rect 379 731 437 737
rect 379 728 391 731
rect 249 700 391 728
rect 249 697 261 700
rect 203 691 261 697
rect 379 697 391 700
rect 425 697 437 731
rect 379 691 437 697
rect 951 731 1009 737
rect 951 697 963 731
rect 997 728 1009 731
rect 1127 731 1185 737
rect 1127 728 1139 731
rect 997 700 1139 728
rect 997 697 1009 700
rect 951 691 1009 697
rect 1127 697 1139 700
rect 1173 697 1185 731
rect 1127 691 1185 697
rect 1302 688 1308 740
rect 1360 688 1366 740
rect 27 663 85 669
rect 27 629 39 663
rect 73 660 85 663
rect 467 663 525 669
rect 467 660 479 663
rect 73 632 479 660
rect 73 629 85 632
rect 27 623 85 629
rect 467 629 479 632
rect 513 660 525 663
rect 1039 663 1097 669
rect 1039 660 1051 663
rect 513 632 1051 660
rect 513 629 525 632
rect 467 623 525 629
rect 1039 629 1051 632
rect 1085 629 1097 663
rect 1039 623 1097 629
rect 423 527 481 533
rect 423 493 435 527
rect 469 524 481 527
rect 750 524 756 536
rect 469 496 756 524
rect 469 493 481 496
rect 423 487 481 493
rect 750 484 756 496
rect 808 524 814 536
rect 907 527 965 533
rect 907 524 919 527
rect 808 496 919 524
rect 808 484 814 496
rect 907 493 919 496
rect 953 493 965 527
rect 907 487 965 493
rect 159 459 217 465
rect 159 425 171 459
rect 205 456 217 459
rect 566 456 572 468
rect 205 428 572 456
rect 205 425 217 428
rect 159 419 217 425
rect 566 416 572 428
rect 624 465 643 468
rect 624 459 701 465
rect 624 425 655 459
rect 689 425 701 459
rect 624 419 701 425
rect 1127 459 1185 465
rect 1127 425 1139 459
rect 1173 456 1185 459
rect 1259 459 1317 465
rect 1259 456 1271 459
rect 1173 428 1271 456
rect 1173 425 1185 428
rect 1127 419 1185 425
rect 1259 425 1271 428
rect 1305 425 1317 459
rect 1259 419 1317 425
rect 624 416 643 419
rect 247 391 305 397
rect 247 357 259 391
rect 293 388 305 391
rect 474 388 480 400
rect 293 360 480 388
rect 293 357 305 360
rect 247 351 305 357
rect 474 348 480 360
rect 532 388 538 400
rect 731 391 789 397
rect 731 388 743 391
rect 532 360 743 388
rect 532 348 538 360
rect 731 357 743 360
rect 777 357 789 391
rect 731 351 789 357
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
rect 381 320 393 323
rect 819 323 877 329
rect 819 320 831 323
rect 381 292 831 320
rect 381 289 393 292
rect 335 283 393 289
rect 819 289 831 292
rect 865 289 877 323
rect 819 283 877 289
rect 995 323 1053 329
rect 995 289 1007 323
rect 1041 320 1053 323
rect 1302 320 1308 332
rect 1041 292 1308 320
rect 1041 289 1053 292
rect 995 283 1053 289
rect 1302 280 1308 292
rect 1360 280 1366 332
rect 115 187 173 193
rect 115 153 127 187
rect 161 184 173 187
rect 467 187 525 193
rect 467 184 479 187
rect 161 156 479 184
rect 161 153 173 156
rect 115 147 173 153
rect 467 153 479 156
rect 513 153 525 187
rect 467 147 525 153
rect 599 187 657 193
rect 599 153 611 187
rect 645 184 657 187
rect 775 187 833 193
rect 775 184 787 187
rect 645 156 787 184
rect 645 153 657 156
rect 599 147 657 153
rect 775 153 787 156
rect 821 184 833 187
rect 951 187 1009 193
rect 951 184 963 187
rect 821 156 963 184
rect 821 153 833 156
rect 775 147 833 153
rect 951 153 963 156
rect 997 153 1009 187
rect 951 147 1009 153
rect 379 119 437 125
rect 379 85 391 119
rect 425 116 437 119
rect 687 119 745 125
rect 687 116 699 119
rect 425 88 699 116
rect 425 85 437 88
rect 379 79 437 85
rect 687 85 699 88
rect 733 116 745 119
rect 863 119 921 125
rect 863 116 875 119
rect 733 88 875 116
rect 733 85 745 88
rect 687 79 745 85
rect 863 85 875 88
rect 909 116 921 119
rect 1127 119 1185 125
rect 1127 116 1139 119
rect 909 88 1139 116
rect 909 85 921 88
rect 863 79 921 85
rect 1127 85 1139 88
rect 1173 85 1185 119
rect 1127 79 1185 85
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 0 17 1472 48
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< via1 >>
rect 1308 731 1360 740
rect 1308 697 1315 731
rect 1315 697 1349 731
rect 1349 697 1360 731
rect 1308 688 1360 697
rect 756 484 808 536
rect 572 416 624 468
rect 480 348 532 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 1308 280 1360 332
rect 1308 119 1360 128
rect 1308 85 1315 119
rect 1315 85 1349 119
rect 1349 85 1360 119
rect 1308 76 1360 85
<< metal2 >>
rect 1308 740 1360 746
rect 756 536 808 542
rect 112 332 164 506
rect 480 400 532 506
rect 480 310 532 348
rect 572 468 624 506
rect 572 310 624 416
rect 756 310 808 484
rect 1308 332 1360 688
rect 112 274 164 280
rect 1308 128 1360 280
rect 1308 70 1360 76
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_1
timestamp 0
transform 1 0 452 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_2
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_3
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_4
timestamp 0
transform 1 0 364 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_5
timestamp 0
transform 1 0 276 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_z
timestamp 0
transform 1 0 1024 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 936 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 848 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 760 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_4
timestamp 0
transform 1 0 672 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 1024 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 1288 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 1288 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 936 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 848 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 760 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset4
timestamp 0
transform 1 0 672 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  set1
timestamp 0
transform 1 0 452 0 1 132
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
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set5
timestamp 0
transform 1 0 276 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 756 310 808 542 0 A
port 1 nsew signal input
rlabel metal2 112 274 164 506 0 B
port 2 nsew signal input
rlabel metal2 480 310 532 506 0 C
port 3 nsew signal input
rlabel metal2 572 310 624 506 0 D
port 4 nsew signal input
rlabel metal2 1308 70 1360 746 0 Z
port 5 nsew signal output
rlabel metal1 0 768 1472 864 0 VPWR
port 6 nsew power bidirectional
rlabel metal1 0 -48 1472 48 0 VGND
port 7 nsew ground bidirectional
rlabel locali 1156 136 1156 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 1472 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
