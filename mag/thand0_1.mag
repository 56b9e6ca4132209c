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
rect 303 663 337 671
rect 303 561 337 629
rect 391 595 425 671
rect 479 663 513 671
rect 479 561 513 629
rect 611 561 645 697
rect 963 561 997 768
rect 1051 595 1085 671
rect 171 459 205 475
rect 171 409 205 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 493
rect 347 459 381 475
rect 347 409 381 425
rect 259 273 293 289
rect 435 323 469 357
rect 435 273 469 289
rect 655 323 689 493
rect 743 459 777 475
rect 743 409 777 425
rect 919 459 953 475
rect 655 273 689 289
rect 831 323 865 357
rect 919 323 953 425
rect 1007 323 1041 425
rect 831 273 865 289
rect 1007 273 1041 289
rect 1139 323 1173 697
rect 1227 512 1261 768
rect 1315 512 1349 697
rect 1271 459 1305 475
rect 1271 323 1305 425
rect 39 86 73 153
rect 127 48 161 178
rect 215 86 249 153
rect 303 119 337 178
rect 479 48 513 178
rect 611 86 645 153
rect 699 119 733 178
rect 787 86 821 153
rect 875 119 909 178
rect 963 86 997 153
rect 1051 48 1085 178
rect 1139 119 1173 289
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
rect 611 697 645 731
rect 303 629 337 663
rect 391 561 425 595
rect 479 629 513 663
rect 1139 697 1173 731
rect 1051 561 1085 595
rect 259 493 293 527
rect 171 425 205 459
rect 83 289 117 323
rect 655 493 689 527
rect 347 425 381 459
rect 435 357 469 391
rect 743 425 777 459
rect 831 357 865 391
rect 919 289 953 323
rect 1007 425 1041 459
rect 1315 697 1349 731
rect 1139 289 1173 323
rect 1271 289 1305 323
rect 39 153 73 187
rect 215 153 249 187
rect 303 85 337 119
rect 611 153 645 187
rect 699 85 733 119
rect 787 153 821 187
rect 875 85 909 119
rect 963 153 997 187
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
rect 599 731 657 737
rect 599 728 611 731
rect 249 700 611 728
rect 249 697 261 700
rect 203 691 261 697
rect 599 697 611 700
rect 645 728 657 731
rect 1127 731 1185 737
rect 1127 728 1139 731
rect 645 700 1139 728
rect 645 697 657 700
rect 599 691 657 697
rect 1127 697 1139 700
rect 1173 697 1185 731
rect 1127 691 1185 697
rect 1302 688 1308 740
rect 1360 688 1366 740
rect 27 663 85 669
rect 27 629 39 663
rect 73 660 85 663
rect 291 663 349 669
rect 291 660 303 663
rect 73 632 303 660
rect 73 629 85 632
rect 27 623 85 629
rect 291 629 303 632
rect 337 660 349 663
rect 467 663 525 669
rect 467 660 479 663
rect 337 632 479 660
rect 337 629 349 632
rect 291 623 349 629
rect 467 629 479 632
rect 513 629 525 663
rect 467 623 525 629
rect 379 595 437 601
rect 379 561 391 595
rect 425 592 437 595
rect 1039 595 1097 601
rect 1039 592 1051 595
rect 425 564 1051 592
rect 425 561 437 564
rect 379 555 437 561
rect 1039 561 1051 564
rect 1085 561 1097 595
rect 1039 555 1097 561
rect 247 527 305 533
rect 247 493 259 527
rect 293 524 305 527
rect 474 524 480 536
rect 293 496 480 524
rect 293 493 305 496
rect 247 487 305 493
rect 474 484 480 496
rect 532 524 538 536
rect 643 527 701 533
rect 643 524 655 527
rect 532 496 655 524
rect 532 484 538 496
rect 643 493 655 496
rect 689 493 701 527
rect 643 487 701 493
rect 14 416 20 468
rect 72 456 78 468
rect 159 459 217 465
rect 159 456 171 459
rect 72 428 171 456
rect 72 416 78 428
rect 159 425 171 428
rect 205 456 217 459
rect 335 459 393 465
rect 335 456 347 459
rect 205 428 347 456
rect 205 425 217 428
rect 159 419 217 425
rect 335 425 347 428
rect 381 456 393 459
rect 731 459 789 465
rect 731 456 743 459
rect 381 428 743 456
rect 381 425 393 428
rect 335 419 393 425
rect 731 425 743 428
rect 777 425 789 459
rect 731 419 789 425
rect 995 459 1053 465
rect 995 425 1007 459
rect 1041 456 1053 459
rect 1302 456 1308 468
rect 1041 428 1308 456
rect 1041 425 1053 428
rect 995 419 1053 425
rect 1302 416 1308 428
rect 1360 416 1366 468
rect 423 391 481 397
rect 423 357 435 391
rect 469 388 481 391
rect 566 388 572 400
rect 469 360 572 388
rect 469 357 481 360
rect 423 351 481 357
rect 566 348 572 360
rect 624 388 630 400
rect 819 391 877 397
rect 819 388 831 391
rect 624 360 831 388
rect 624 348 630 360
rect 819 357 831 360
rect 865 357 877 391
rect 819 351 877 357
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 164 320 170 332
rect 907 323 965 329
rect 907 320 919 323
rect 164 292 919 320
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 292
rect 907 289 919 292
rect 953 289 965 323
rect 907 283 965 289
rect 1127 323 1185 329
rect 1127 289 1139 323
rect 1173 320 1185 323
rect 1259 323 1317 329
rect 1259 320 1271 323
rect 1173 292 1271 320
rect 1173 289 1185 292
rect 1127 283 1185 289
rect 1259 289 1271 292
rect 1305 289 1317 323
rect 1259 283 1317 289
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
rect 291 119 349 125
rect 291 85 303 119
rect 337 116 349 119
rect 687 119 745 125
rect 687 116 699 119
rect 337 88 699 116
rect 337 85 349 88
rect 291 79 349 85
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
rect 480 484 532 536
rect 20 416 72 468
rect 1308 416 1360 468
rect 572 348 624 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 1308 119 1360 128
rect 1308 85 1315 119
rect 1315 85 1349 119
rect 1349 85 1360 119
rect 1308 76 1360 85
<< metal2 >>
rect 1308 740 1360 746
rect 480 536 532 542
rect 20 468 72 506
rect 20 310 72 416
rect 112 332 164 506
rect 480 310 532 484
rect 572 400 624 506
rect 572 310 624 348
rect 1308 468 1360 688
rect 112 274 164 280
rect 1308 128 1360 416
rect 1308 70 1360 76
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_1
timestamp 0
transform 1 0 276 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_2
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_3
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_4
timestamp 0
transform 1 0 364 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_5
timestamp 0
transform 1 0 452 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_z
timestamp 0
transform 1 0 1024 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 672 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 760 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 848 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_4
timestamp 0
transform 1 0 936 0 1 132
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
transform 1 0 672 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 760 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 848 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset4
timestamp 0
transform 1 0 936 0 1 616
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
use sky130_fd_pr__nfet_01v8_BCBAZS  set4
timestamp 0
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set5
timestamp 0
transform 1 0 452 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 480 310 532 542 0 A
port 1 nsew signal input
rlabel metal2 20 310 72 506 0 B
port 2 nsew signal input
rlabel metal2 572 310 624 506 0 C
port 3 nsew signal input
rlabel metal2 112 274 164 506 0 D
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
