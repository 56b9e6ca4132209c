magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2860 2141
rect -1260 -1308 2824 -860
<< nwell >>
rect -36 400 1600 881
<< psubdiff >>
rect 0 17 1564 29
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -29 1564 -17
<< nsubdiff >>
rect 0 833 1564 845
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
rect 1443 799 1501 833
rect 1535 799 1564 833
rect 0 787 1564 799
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
rect 1501 -17 1535 17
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
rect 1501 799 1535 833
<< poly >>
rect 85 339 115 493
rect 173 475 203 493
rect 261 475 291 493
rect 161 459 303 475
rect 161 425 171 459
rect 205 425 303 459
rect 161 409 303 425
rect 73 323 127 339
rect 73 289 83 323
rect 117 289 127 323
rect 73 273 127 289
rect 85 223 115 273
rect 173 223 203 409
rect 261 223 291 409
rect 349 339 379 493
rect 437 475 467 493
rect 425 459 479 475
rect 425 425 435 459
rect 469 425 479 459
rect 425 409 479 425
rect 337 323 391 339
rect 337 289 347 323
rect 381 289 391 323
rect 337 273 391 289
rect 349 223 379 273
rect 437 223 467 409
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
rect 525 223 555 273
rect 613 223 643 409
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
rect 833 223 863 273
rect 921 223 951 409
rect 1009 339 1039 493
rect 1097 475 1127 493
rect 1085 459 1139 475
rect 1085 425 1095 459
rect 1129 425 1139 459
rect 1085 409 1139 425
rect 997 323 1051 339
rect 997 289 1007 323
rect 1041 289 1051 323
rect 997 273 1051 289
rect 1009 223 1039 273
rect 1097 223 1127 409
rect 1185 339 1215 493
rect 1449 475 1479 503
rect 1437 459 1491 475
rect 1437 425 1447 459
rect 1481 425 1491 459
rect 1437 409 1491 425
rect 1173 323 1227 339
rect 1173 289 1183 323
rect 1217 289 1227 323
rect 1173 273 1227 289
rect 1185 223 1215 273
rect 1449 263 1479 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 435 425 469 459
rect 347 289 381 323
rect 611 425 645 459
rect 523 289 557 323
rect 919 425 953 459
rect 831 289 865 323
rect 1095 425 1129 459
rect 1007 289 1041 323
rect 1447 425 1481 459
rect 1183 289 1217 323
<< locali >>
rect 0 833 1564 864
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
rect 1443 799 1501 833
rect 1535 799 1564 833
rect 0 768 1564 799
rect 39 561 73 697
rect 127 561 161 768
rect 215 561 249 697
rect 479 663 513 671
rect 479 561 513 629
rect 567 561 601 697
rect 655 561 689 768
rect 787 561 821 768
rect 1139 561 1173 697
rect 1227 663 1261 671
rect 1227 561 1261 629
rect 171 459 205 475
rect 171 409 205 425
rect 435 459 469 475
rect 435 391 469 425
rect 83 323 117 339
rect 83 273 117 289
rect 347 323 381 339
rect 347 273 381 289
rect 523 323 557 493
rect 611 459 645 475
rect 919 459 953 475
rect 611 391 645 425
rect 523 273 557 289
rect 831 323 865 425
rect 919 323 953 425
rect 1095 459 1129 493
rect 1095 409 1129 425
rect 1315 459 1349 697
rect 1403 512 1437 768
rect 1491 512 1525 697
rect 1007 323 1041 357
rect 831 273 865 289
rect 1007 273 1041 289
rect 1183 323 1217 339
rect 1183 273 1217 289
rect 39 48 73 187
rect 127 113 161 153
rect 215 48 249 187
rect 479 119 513 187
rect 567 113 601 153
rect 655 48 689 187
rect 787 113 821 153
rect 875 119 909 187
rect 963 113 997 153
rect 1051 119 1085 187
rect 1139 113 1173 153
rect 1227 48 1261 187
rect 1315 119 1349 425
rect 1447 459 1481 475
rect 1447 409 1481 425
rect 1403 48 1437 254
rect 1491 119 1525 254
rect 0 17 1564 48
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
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
rect 1501 799 1535 833
rect 39 697 73 731
rect 215 697 249 731
rect 567 697 601 731
rect 479 629 513 663
rect 1139 697 1173 731
rect 1315 697 1349 731
rect 1227 629 1261 663
rect 523 493 557 527
rect 171 425 205 459
rect 435 357 469 391
rect 83 289 117 323
rect 347 289 381 323
rect 1095 493 1129 527
rect 611 357 645 391
rect 831 425 865 459
rect 1491 697 1525 731
rect 1315 425 1349 459
rect 919 289 953 323
rect 1007 357 1041 391
rect 1183 289 1217 323
rect 127 153 161 187
rect 479 85 513 119
rect 567 153 601 187
rect 787 153 821 187
rect 875 85 909 119
rect 963 153 997 187
rect 1051 85 1085 119
rect 1139 153 1173 187
rect 1447 425 1481 459
rect 1315 85 1349 119
rect 1491 85 1525 119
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
rect 1501 -17 1535 17
<< metal1 >>
rect 0 833 1564 864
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
rect 1443 799 1501 833
rect 1535 799 1564 833
rect 0 768 1564 799
rect 1486 737 1492 740
rect 27 731 85 737
rect 27 697 39 731
rect 73 728 85 731
rect 203 731 261 737
rect 203 728 215 731
rect 73 700 215 728
rect 73 697 85 700
rect 27 691 85 697
rect 203 697 215 700
rect 249 728 261 731
rect 555 731 613 737
rect 555 728 567 731
rect 249 700 567 728
rect 249 697 261 700
rect 203 691 261 697
rect 555 697 567 700
rect 601 697 613 731
rect 555 691 613 697
rect 1127 731 1185 737
rect 1127 697 1139 731
rect 1173 728 1185 731
rect 1303 731 1361 737
rect 1303 728 1315 731
rect 1173 700 1315 728
rect 1173 697 1185 700
rect 1127 691 1185 697
rect 1303 697 1315 700
rect 1349 697 1361 731
rect 1303 691 1361 697
rect 1479 731 1492 737
rect 1479 697 1491 731
rect 1479 691 1492 697
rect 1486 688 1492 691
rect 1544 688 1550 740
rect 467 663 525 669
rect 467 629 479 663
rect 513 660 525 663
rect 1215 663 1273 669
rect 1215 660 1227 663
rect 513 632 1227 660
rect 513 629 525 632
rect 467 623 525 629
rect 1215 629 1227 632
rect 1261 629 1273 663
rect 1215 623 1273 629
rect 566 533 572 536
rect 511 527 572 533
rect 511 493 523 527
rect 557 493 572 527
rect 511 487 572 493
rect 566 484 572 487
rect 624 524 630 536
rect 1083 527 1141 533
rect 1083 524 1095 527
rect 624 496 1095 524
rect 624 484 630 496
rect 1083 493 1095 496
rect 1129 493 1141 527
rect 1083 487 1141 493
rect 198 465 204 468
rect 159 459 204 465
rect 159 425 171 459
rect 256 456 262 468
rect 819 459 877 465
rect 819 456 831 459
rect 256 428 831 456
rect 159 419 204 425
rect 198 416 204 419
rect 256 416 262 428
rect 819 425 831 428
rect 865 425 877 459
rect 819 419 877 425
rect 1303 459 1361 465
rect 1303 425 1315 459
rect 1349 456 1361 459
rect 1435 459 1493 465
rect 1435 456 1447 459
rect 1349 428 1447 456
rect 1349 425 1361 428
rect 1303 419 1361 425
rect 1435 425 1447 428
rect 1481 425 1493 459
rect 1435 419 1493 425
rect 474 397 480 400
rect 423 391 480 397
rect 423 357 435 391
rect 469 357 480 391
rect 423 351 480 357
rect 474 348 480 351
rect 532 388 538 400
rect 599 391 657 397
rect 599 388 611 391
rect 532 360 611 388
rect 532 348 538 360
rect 599 357 611 360
rect 645 388 657 391
rect 995 391 1053 397
rect 995 388 1007 391
rect 645 360 1007 388
rect 645 357 657 360
rect 599 351 657 357
rect 995 357 1007 360
rect 1041 357 1053 391
rect 995 351 1053 357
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
rect 907 323 965 329
rect 907 320 919 323
rect 381 292 919 320
rect 381 289 393 292
rect 335 283 393 289
rect 907 289 919 292
rect 953 289 965 323
rect 907 283 965 289
rect 1171 323 1229 329
rect 1171 289 1183 323
rect 1217 320 1229 323
rect 1486 320 1492 332
rect 1217 292 1492 320
rect 1217 289 1229 292
rect 1171 283 1229 289
rect 1486 280 1492 292
rect 1544 280 1550 332
rect 115 187 173 193
rect 115 153 127 187
rect 161 184 173 187
rect 555 187 613 193
rect 555 184 567 187
rect 161 156 567 184
rect 161 153 173 156
rect 115 147 173 153
rect 555 153 567 156
rect 601 153 613 187
rect 555 147 613 153
rect 775 187 833 193
rect 775 153 787 187
rect 821 184 833 187
rect 951 187 1009 193
rect 951 184 963 187
rect 821 156 963 184
rect 821 153 833 156
rect 775 147 833 153
rect 951 153 963 156
rect 997 184 1009 187
rect 1127 187 1185 193
rect 1127 184 1139 187
rect 997 156 1139 184
rect 997 153 1009 156
rect 951 147 1009 153
rect 1127 153 1139 156
rect 1173 153 1185 187
rect 1127 147 1185 153
rect 1486 125 1492 128
rect 467 119 525 125
rect 467 85 479 119
rect 513 116 525 119
rect 863 119 921 125
rect 863 116 875 119
rect 513 88 875 116
rect 513 85 525 88
rect 467 79 525 85
rect 863 85 875 88
rect 909 116 921 119
rect 1039 119 1097 125
rect 1039 116 1051 119
rect 909 88 1051 116
rect 909 85 921 88
rect 863 79 921 85
rect 1039 85 1051 88
rect 1085 116 1097 119
rect 1303 119 1361 125
rect 1303 116 1315 119
rect 1085 88 1315 116
rect 1085 85 1097 88
rect 1039 79 1097 85
rect 1303 85 1315 88
rect 1349 85 1361 119
rect 1303 79 1361 85
rect 1479 119 1492 125
rect 1479 85 1491 119
rect 1479 79 1492 85
rect 1486 76 1492 79
rect 1544 76 1550 128
rect 0 17 1564 48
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< via1 >>
rect 1492 731 1544 740
rect 1492 697 1525 731
rect 1525 697 1544 731
rect 1492 688 1544 697
rect 572 484 624 536
rect 204 459 256 468
rect 204 425 205 459
rect 205 425 256 459
rect 204 416 256 425
rect 480 348 532 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 1492 280 1544 332
rect 1492 119 1544 128
rect 1492 85 1525 119
rect 1525 85 1544 119
rect 1492 76 1544 85
<< metal2 >>
rect 1492 740 1544 746
rect 572 536 624 542
rect 112 332 164 506
rect 204 468 256 506
rect 204 310 256 416
rect 480 400 532 506
rect 480 310 532 348
rect 572 310 624 484
rect 1492 332 1544 688
rect 112 274 164 280
rect 1492 128 1544 280
rect 1492 70 1544 76
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_1
timestamp 0
transform 1 0 540 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_2
timestamp 0
transform 1 0 452 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_3
timestamp 0
transform 1 0 364 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_4
timestamp 0
transform 1 0 276 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_5
timestamp 0
transform 1 0 628 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_6
timestamp 0
transform 1 0 100 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_7
timestamp 0
transform 1 0 188 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  hold0_z
timestamp 0
transform 1 0 1200 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_QZQ5GQ  hold1_1
timestamp 0
transform 1 0 1112 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  hold1_2
timestamp 0
transform 1 0 1024 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  hold1_3
timestamp 0
transform 1 0 936 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  hold1_4
timestamp 0
transform 1 0 848 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  hold1_z
timestamp 0
transform 1 0 1200 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 1464 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 1464 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_W84D6D  reset1
timestamp 0
transform 1 0 1112 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset2
timestamp 0
transform 1 0 1024 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset3
timestamp 0
transform 1 0 936 0 1 616
box -109 -172 109 172
use sky130_fd_pr__pfet_01v8_W84D6D  reset4
timestamp 0
transform 1 0 848 0 1 616
box -109 -172 109 172
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set1
timestamp 0
transform 1 0 540 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set2
timestamp 0
transform 1 0 628 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set3
timestamp 0
transform 1 0 100 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set4
timestamp 0
transform 1 0 188 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set5
timestamp 0
transform 1 0 452 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set6
timestamp 0
transform 1 0 364 0 1 150
box -73 -86 73 86
use sky130_fd_pr__nfet_01v8_QZQ5GQ  set7
timestamp 0
transform 1 0 276 0 1 150
box -73 -86 73 86
<< labels >>
rlabel metal2 572 310 624 542 0 A
port 1 nsew signal input
rlabel metal2 480 310 532 506 0 B
port 2 nsew signal input
rlabel metal2 112 274 164 506 0 C
port 3 nsew signal input
rlabel metal2 204 310 256 506 0 D
port 4 nsew signal input
rlabel metal2 1492 70 1544 746 0 Z
port 5 nsew signal output
rlabel metal1 0 768 1564 864 0 VPWR
port 6 nsew power bidirectional
rlabel metal1 0 -48 1564 48 0 VGND
port 7 nsew ground bidirectional
rlabel locali 1332 136 1332 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 1564 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
