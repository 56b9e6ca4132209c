magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -860 2308 2141
rect -1260 -1308 2272 -860
<< nwell >>
rect -36 400 1048 881
<< psubdiff >>
rect 0 17 1012 29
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
rect 983 -17 1012 17
rect 0 -29 1012 -17
<< nsubdiff >>
rect 0 833 1012 845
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
rect 983 799 1012 833
rect 0 787 1012 799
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
rect 349 475 379 513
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
rect 437 339 467 513
rect 525 475 555 513
rect 513 459 567 475
rect 513 425 523 459
rect 557 425 567 459
rect 513 409 567 425
rect 425 323 479 339
rect 425 289 435 323
rect 469 289 479 323
rect 425 273 479 289
rect 437 187 467 273
rect 525 187 555 409
rect 613 339 643 513
rect 877 475 907 503
rect 865 459 919 475
rect 865 425 875 459
rect 909 425 919 459
rect 865 409 919 425
rect 601 323 655 339
rect 601 289 611 323
rect 645 289 655 323
rect 601 273 655 289
rect 613 187 643 273
rect 877 263 907 409
<< polycont >>
rect 171 425 205 459
rect 83 289 117 323
rect 347 425 381 459
rect 259 289 293 323
rect 523 425 557 459
rect 435 289 469 323
rect 875 425 909 459
rect 611 289 645 323
<< locali >>
rect 0 833 1012 864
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
rect 983 799 1012 833
rect 0 768 1012 799
rect 39 663 73 691
rect 39 561 73 629
rect 127 561 161 768
rect 215 663 249 691
rect 215 561 249 629
rect 303 561 337 768
rect 567 561 601 697
rect 655 663 689 691
rect 655 561 689 629
rect 171 459 205 475
rect 171 409 205 425
rect 347 459 381 475
rect 523 459 557 475
rect 83 323 117 339
rect 83 273 117 289
rect 259 323 293 357
rect 347 323 381 425
rect 435 323 469 425
rect 523 391 557 425
rect 259 273 293 289
rect 435 273 469 289
rect 611 323 645 493
rect 611 273 645 289
rect 743 323 777 697
rect 831 512 865 768
rect 919 512 953 697
rect 875 459 909 475
rect 875 323 909 425
rect 39 48 73 178
rect 303 119 337 178
rect 391 86 425 153
rect 479 119 513 178
rect 567 86 601 153
rect 655 48 689 178
rect 743 119 777 289
rect 831 48 865 254
rect 919 119 953 254
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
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
rect 39 629 73 663
rect 215 629 249 663
rect 567 697 601 731
rect 743 697 777 731
rect 655 629 689 663
rect 611 493 645 527
rect 171 425 205 459
rect 259 357 293 391
rect 83 289 117 323
rect 347 289 381 323
rect 435 425 469 459
rect 523 357 557 391
rect 919 697 953 731
rect 743 289 777 323
rect 875 289 909 323
rect 303 85 337 119
rect 391 153 425 187
rect 479 85 513 119
rect 567 153 601 187
rect 743 85 777 119
rect 919 85 953 119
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
<< metal1 >>
rect 0 833 1012 864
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
rect 983 799 1012 833
rect 0 768 1012 799
rect 555 731 613 737
rect 555 697 567 731
rect 601 728 613 731
rect 731 731 789 737
rect 731 728 743 731
rect 601 700 743 728
rect 601 697 613 700
rect 555 691 613 697
rect 731 697 743 700
rect 777 697 789 731
rect 731 691 789 697
rect 842 688 848 740
rect 900 737 907 740
rect 900 731 965 737
rect 900 697 919 731
rect 953 697 965 731
rect 900 691 965 697
rect 900 688 907 691
rect 27 663 85 669
rect 27 629 39 663
rect 73 660 85 663
rect 203 663 261 669
rect 203 660 215 663
rect 73 632 215 660
rect 73 629 85 632
rect 27 623 85 629
rect 203 629 215 632
rect 249 660 261 663
rect 643 663 701 669
rect 643 660 655 663
rect 249 632 655 660
rect 249 629 261 632
rect 203 623 261 629
rect 643 629 655 632
rect 689 629 701 663
rect 643 623 701 629
rect 599 527 657 533
rect 599 493 611 527
rect 645 524 657 527
rect 842 524 848 536
rect 645 496 848 524
rect 645 493 657 496
rect 599 487 657 493
rect 842 484 848 496
rect 900 484 906 536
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
rect 566 397 572 400
rect 247 391 305 397
rect 247 357 259 391
rect 293 388 305 391
rect 511 391 572 397
rect 511 388 523 391
rect 293 360 523 388
rect 293 357 305 360
rect 247 351 305 357
rect 511 357 523 360
rect 557 357 572 391
rect 511 351 572 357
rect 566 348 572 351
rect 624 348 630 400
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
rect 731 323 789 329
rect 731 289 743 323
rect 777 320 789 323
rect 863 323 921 329
rect 863 320 875 323
rect 777 292 875 320
rect 777 289 789 292
rect 731 283 789 289
rect 863 289 875 292
rect 909 289 921 323
rect 863 283 921 289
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
rect 731 119 789 125
rect 731 116 743 119
rect 513 88 743 116
rect 513 85 525 88
rect 467 79 525 85
rect 731 85 743 88
rect 777 85 789 119
rect 731 79 789 85
rect 842 76 848 128
rect 900 125 907 128
rect 900 119 965 125
rect 900 85 919 119
rect 953 85 965 119
rect 900 79 965 85
rect 900 76 907 79
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< via1 >>
rect 848 688 900 740
rect 848 484 900 536
rect 388 459 440 468
rect 388 425 435 459
rect 435 425 440 459
rect 388 416 440 425
rect 572 348 624 400
rect 112 323 164 332
rect 112 289 117 323
rect 117 289 164 323
rect 112 280 164 289
rect 848 76 900 128
<< metal2 >>
rect 848 740 900 746
rect 848 536 900 688
rect 112 332 164 506
rect 388 468 440 506
rect 388 310 440 416
rect 572 400 624 506
rect 572 310 624 348
rect 112 274 164 280
rect 848 128 900 484
rect 848 70 900 76
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_1
timestamp 0
transform 1 0 276 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_2
timestamp 0
transform 1 0 188 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_3
timestamp 0
transform 1 0 100 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  hold0_z
timestamp 0
transform 1 0 628 0 1 626
box -109 -162 109 162
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_1
timestamp 0
transform 1 0 540 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_2
timestamp 0
transform 1 0 452 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_3
timestamp 0
transform 1 0 364 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_BCBAZS  hold1_z
timestamp 0
transform 1 0 628 0 1 132
box -73 -68 73 68
use sky130_fd_pr__nfet_01v8_SHBA9N  inv_n
timestamp 0
transform 1 0 892 0 1 170
box -73 -106 73 106
use sky130_fd_pr__pfet_01v8_28TYK6  inv_p
timestamp 0
transform 1 0 892 0 1 621
box -109 -167 109 167
use sky130_fd_pr__pfet_01v8_CASE8Q  reset1
timestamp 0
transform 1 0 540 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset2
timestamp 0
transform 1 0 452 0 1 626
box -109 -162 109 162
use sky130_fd_pr__pfet_01v8_CASE8Q  reset3
timestamp 0
transform 1 0 364 0 1 626
box -109 -162 109 162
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
rlabel metal2 572 310 624 506 0 A
port 1 nsew signal input
rlabel metal2 388 310 440 506 0 B
port 2 nsew signal input
rlabel metal2 112 274 164 506 0 C
port 3 nsew signal input
rlabel metal2 848 70 900 746 0 Z
port 4 nsew signal output
rlabel metal1 0 768 1012 864 0 VPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 1012 48 0 VGND
port 6 nsew ground bidirectional
rlabel locali 760 136 760 136 0 Zb
<< properties >>
string FIXED_BBOX 0 0 1012 816
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
