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
rect 349 339 379 493
rect 437 475 467 493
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
rect 525 339 555 493
rect 613 475 643 493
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
rect 1273 339 1303 513
rect 997 323 1051 339
rect 997 289 1007 323
rect 1041 289 1051 323
rect 997 273 1051 289
rect 1261 323 1315 339
rect 1261 289 1271 323
rect 1305 289 1315 323
rect 1261 273 1315 289
rect 1009 187 1039 273
rect 1273 233 1303 273
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 435 425 469 459
rect 259 289 293 323
rect 611 425 645 459
rect 523 289 557 323
rect 919 425 953 459
rect 831 289 865 323
rect 1007 289 1041 323
rect 1271 289 1305 323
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
rect 39 561 73 697
rect 215 663 249 671
rect 215 561 249 629
rect 303 561 337 697
rect 655 561 689 768
rect 787 595 821 671
rect 875 663 909 671
rect 875 561 909 629
rect 963 595 997 671
rect 1051 561 1085 768
rect 171 459 205 475
rect 171 409 205 425
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 493
rect 435 459 469 475
rect 435 323 469 425
rect 611 459 645 475
rect 611 409 645 425
rect 919 459 953 475
rect 919 391 953 425
rect 1139 459 1173 697
rect 1227 522 1261 768
rect 1315 522 1349 697
rect 523 323 557 357
rect 259 273 293 289
rect 523 273 557 289
rect 831 323 865 339
rect 831 273 865 289
rect 1007 323 1041 339
rect 1007 273 1041 289
rect 39 86 73 153
rect 127 48 161 178
rect 215 86 249 153
rect 303 119 337 178
rect 391 86 425 153
rect 479 119 513 178
rect 567 86 601 153
rect 655 119 689 178
rect 787 119 821 178
rect 963 48 997 178
rect 1051 86 1085 153
rect 1139 119 1173 425
rect 1271 323 1305 425
rect 1271 273 1305 289
rect 1227 48 1261 224
rect 1315 119 1349 224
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
rect 39 697 73 731
rect 303 697 337 731
rect 215 629 249 663
rect 787 561 821 595
rect 875 629 909 663
rect 963 561 997 595
rect 1139 697 1173 731
rect 259 493 293 527
rect 171 425 205 459
rect 83 289 117 323
rect 611 425 645 459
rect 435 289 469 323
rect 523 357 557 391
rect 919 357 953 391
rect 1315 697 1349 731
rect 1139 425 1173 459
rect 831 289 865 323
rect 1007 289 1041 323
rect 39 153 73 187
rect 215 153 249 187
rect 303 85 337 119
rect 391 153 425 187
rect 479 85 513 119
rect 567 153 601 187
rect 655 85 689 119
rect 787 85 821 119
rect 1051 153 1085 187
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
rect 1127 731 1185 737
rect 1127 728 1139 731
rect 337 700 1139 728
rect 337 697 349 700
rect 291 691 349 697
rect 1127 697 1139 700
rect 1173 697 1185 731
rect 1127 691 1185 697
rect 1302 688 1308 740
rect 1360 688 1366 740
rect 203 663 261 669
rect 203 629 215 663
rect 249 660 261 663
rect 863 663 921 669
rect 863 660 875 663
rect 249 632 875 660
rect 249 629 261 632
rect 203 623 261 629
rect 863 629 875 632
rect 909 629 921 663
rect 863 623 921 629
rect 775 595 833 601
rect 775 561 787 595
rect 821 592 833 595
rect 951 595 1009 601
rect 951 592 963 595
rect 821 564 963 592
rect 821 561 833 564
rect 775 555 833 561
rect 951 561 963 564
rect 997 561 1009 595
rect 951 555 1009 561
rect 14 484 20 536
rect 72 524 78 536
rect 247 527 305 533
rect 247 524 259 527
rect 72 496 259 524
rect 72 484 78 496
rect 247 493 259 496
rect 293 493 305 527
rect 247 487 305 493
rect 159 459 217 465
rect 159 425 171 459
rect 205 456 217 459
rect 382 456 388 468
rect 205 428 388 456
rect 205 425 217 428
rect 159 419 217 425
rect 382 416 388 428
rect 440 456 446 468
rect 599 459 657 465
rect 599 456 611 459
rect 440 428 611 456
rect 440 416 446 428
rect 599 425 611 428
rect 645 425 657 459
rect 599 419 657 425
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
rect 290 348 296 400
rect 348 388 354 400
rect 511 391 569 397
rect 511 388 523 391
rect 348 360 523 388
rect 348 348 354 360
rect 511 357 523 360
rect 557 388 569 391
rect 907 391 965 397
rect 907 388 919 391
rect 557 360 919 388
rect 557 357 569 360
rect 511 351 569 357
rect 907 357 919 360
rect 953 357 965 391
rect 907 351 965 357
rect 106 329 112 332
rect 71 323 112 329
rect 71 289 83 323
rect 164 320 170 332
rect 423 323 481 329
rect 423 320 435 323
rect 164 292 435 320
rect 71 283 112 289
rect 106 280 112 283
rect 164 280 170 292
rect 423 289 435 292
rect 469 320 481 323
rect 819 323 877 329
rect 819 320 831 323
rect 469 292 831 320
rect 469 289 481 292
rect 423 283 481 289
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
rect 601 184 613 187
rect 1039 187 1097 193
rect 1039 184 1051 187
rect 601 156 1051 184
rect 601 153 613 156
rect 555 147 613 153
rect 1039 153 1051 156
rect 1085 153 1097 187
rect 1039 147 1097 153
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
rect 643 119 701 125
rect 643 116 655 119
rect 513 88 655 116
rect 513 85 525 88
rect 467 79 525 85
rect 643 85 655 88
rect 689 116 701 119
rect 775 119 833 125
rect 775 116 787 119
rect 689 88 787 116
rect 689 85 701 88
rect 643 79 701 85
rect 775 85 787 88
rect 821 116 833 119
rect 1127 119 1185 125
rect 1127 116 1139 119
rect 821 88 1139 116
rect 821 85 833 88
rect 775 79 833 85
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
rect 20 484 72 536
rect 388 416 440 468
rect 296 348 348 400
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
rect 20 536 72 542
rect 20 310 72 484
rect 112 332 164 506
rect 296 400 348 506
rect 296 310 348 348
rect 388 468 440 506
rect 388 310 440 416
rect 1308 332 1360 688
rect 112 274 164 280
rect 1308 128 1360 280
rect 1308 70 1360 76
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_1
timestamp 0
transform 1 0 276 0 1 616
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
transform 1 0 848 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_5
timestamp 0
transform 1 0 936 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_z
timestamp 0
transform 1 0 1024 0 1 616
box -109 -172 109 172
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
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_4
timestamp 0
transform 1 0 628 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 1024 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_35GADX  inv_n
timestamp 0
transform 1 0 1288 0 1 155
box -73 -91 73 91
use sky130_fd_pr__pfet_01v8_2Y4TK6  inv_p
timestamp 0
transform 1 0 1288 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 364 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 452 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 540 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset4
timestamp 0
transform 1 0 628 0 1 616
box -109 -172 109 172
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
transform 1 0 848 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  set5
timestamp 0
transform 1 0 936 0 1 132
box -73 -68 73 68
<< labels >>
rlabel metal2 20 310 72 542 0 A
port 1 nsew signal input
rlabel metal2 112 274 164 506 0 B
port 2 nsew signal input
rlabel metal2 296 310 348 506 0 C
port 3 nsew signal input
rlabel metal2 388 310 440 506 0 D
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
