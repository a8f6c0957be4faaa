magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 315 1970 718
rect -38 297 84 315
rect 380 297 1970 315
<< pwell >>
rect 84 297 380 315
rect 0 0 1932 297
<< nmos >>
rect 230 47 260 247
rect 362 47 392 131
rect 632 119 662 203
rect 718 119 748 203
rect 981 119 1011 203
rect 1067 119 1097 203
rect 1396 47 1426 131
rect 1482 47 1512 131
rect 1662 47 1692 131
rect 1794 47 1824 175
<< pmoshvt >>
rect 230 549 260 633
rect 362 549 392 633
rect 632 549 662 633
rect 718 549 748 633
rect 981 505 1011 633
rect 1067 505 1097 633
rect 1396 549 1426 633
rect 1482 549 1512 633
rect 1662 549 1692 633
rect 1794 433 1824 633
<< ndiff >>
rect 131 105 230 247
rect 131 71 143 105
rect 177 71 230 105
rect 131 47 230 71
rect 260 131 312 247
rect 260 93 362 131
rect 260 59 294 93
rect 328 59 362 93
rect 260 47 362 59
rect 392 105 449 131
rect 392 71 403 105
rect 437 71 449 105
rect 392 47 449 71
rect 509 165 632 203
rect 509 131 546 165
rect 580 131 632 165
rect 509 119 632 131
rect 662 165 718 203
rect 662 131 673 165
rect 707 131 718 165
rect 662 119 718 131
rect 748 165 805 203
rect 748 131 759 165
rect 793 131 805 165
rect 748 119 805 131
rect 924 165 981 203
rect 924 131 936 165
rect 970 131 981 165
rect 924 119 981 131
rect 1011 165 1067 203
rect 1011 131 1022 165
rect 1056 131 1067 165
rect 1011 119 1067 131
rect 1097 165 1211 203
rect 1097 131 1165 165
rect 1199 131 1211 165
rect 1742 131 1794 175
rect 1097 119 1211 131
rect 1339 105 1396 131
rect 1339 71 1351 105
rect 1385 71 1396 105
rect 1339 47 1396 71
rect 1426 105 1482 131
rect 1426 71 1437 105
rect 1471 71 1482 105
rect 1426 47 1482 71
rect 1512 105 1662 131
rect 1512 71 1523 105
rect 1557 71 1662 105
rect 1512 47 1662 71
rect 1692 93 1794 131
rect 1692 59 1726 93
rect 1760 59 1794 93
rect 1692 47 1794 59
rect 1824 105 1902 175
rect 1824 71 1860 105
rect 1894 71 1902 105
rect 1824 47 1902 71
<< pdiff >>
rect 131 609 230 633
rect 131 575 143 609
rect 177 575 230 609
rect 131 549 230 575
rect 260 621 362 633
rect 260 587 294 621
rect 328 587 362 621
rect 260 549 362 587
rect 392 609 632 633
rect 392 575 546 609
rect 580 575 632 609
rect 392 549 632 575
rect 662 609 718 633
rect 662 575 673 609
rect 707 575 718 609
rect 662 549 718 575
rect 748 609 805 633
rect 748 575 759 609
rect 793 575 805 609
rect 748 549 805 575
rect 924 609 981 633
rect 924 575 936 609
rect 970 575 981 609
rect 924 505 981 575
rect 1011 621 1067 633
rect 1011 587 1022 621
rect 1056 587 1067 621
rect 1011 505 1067 587
rect 1097 609 1211 633
rect 1097 575 1165 609
rect 1199 575 1211 609
rect 1097 505 1211 575
rect 1339 609 1396 633
rect 1339 575 1351 609
rect 1385 575 1396 609
rect 1339 549 1396 575
rect 1426 609 1482 633
rect 1426 575 1437 609
rect 1471 575 1482 609
rect 1426 549 1482 575
rect 1512 609 1662 633
rect 1512 575 1523 609
rect 1557 575 1662 609
rect 1512 549 1662 575
rect 1692 621 1794 633
rect 1692 587 1726 621
rect 1760 587 1794 621
rect 1692 549 1794 587
rect 1742 433 1794 549
rect 1824 609 1902 633
rect 1824 575 1860 609
rect 1894 575 1902 609
rect 1824 433 1902 575
<< ndiffc >>
rect 143 71 177 105
rect 294 59 328 93
rect 403 71 437 105
rect 546 131 580 165
rect 673 131 707 165
rect 759 131 793 165
rect 936 131 970 165
rect 1022 131 1056 165
rect 1165 131 1199 165
rect 1351 71 1385 105
rect 1437 71 1471 105
rect 1523 71 1557 105
rect 1726 59 1760 93
rect 1860 71 1894 105
<< pdiffc >>
rect 143 575 177 609
rect 294 587 328 621
rect 546 575 580 609
rect 673 575 707 609
rect 759 575 793 609
rect 936 575 970 609
rect 1022 587 1056 621
rect 1165 575 1199 609
rect 1351 575 1385 609
rect 1437 575 1471 609
rect 1523 575 1557 609
rect 1726 587 1760 621
rect 1860 575 1894 609
<< poly >>
rect 230 633 260 659
rect 362 633 392 659
rect 632 633 662 659
rect 718 633 748 659
rect 981 633 1011 659
rect 1067 633 1097 659
rect 1396 633 1426 659
rect 1482 633 1512 659
rect 1662 633 1692 659
rect 1794 633 1824 659
rect 230 391 260 549
rect 218 375 272 391
rect 218 341 228 375
rect 262 341 272 375
rect 218 325 272 341
rect 230 247 260 325
rect 362 323 392 549
rect 536 477 590 493
rect 536 443 546 477
rect 580 443 590 477
rect 536 427 590 443
rect 350 307 404 323
rect 350 273 360 307
rect 394 273 404 307
rect 548 291 578 427
rect 632 416 662 549
rect 718 500 748 549
rect 827 502 893 512
rect 827 500 843 502
rect 718 470 843 500
rect 827 468 843 470
rect 877 468 893 502
rect 827 458 893 468
rect 981 416 1011 505
rect 1067 427 1097 505
rect 1155 458 1209 474
rect 632 386 1011 416
rect 827 334 893 344
rect 827 332 843 334
rect 632 302 843 332
rect 350 257 404 273
rect 536 275 590 291
rect 362 176 392 257
rect 536 241 546 275
rect 580 241 590 275
rect 536 225 590 241
rect 632 203 662 302
rect 827 300 843 302
rect 877 300 893 334
rect 827 290 893 300
rect 981 291 1011 386
rect 1055 411 1109 427
rect 1055 377 1065 411
rect 1099 377 1109 411
rect 1155 424 1165 458
rect 1199 448 1209 458
rect 1396 448 1426 549
rect 1199 424 1426 448
rect 1155 418 1426 424
rect 1155 408 1209 418
rect 1055 361 1109 377
rect 969 275 1023 291
rect 969 248 979 275
rect 718 241 979 248
rect 1013 241 1023 275
rect 718 225 1023 241
rect 718 218 1011 225
rect 718 203 748 218
rect 981 203 1011 218
rect 1067 203 1097 361
rect 1167 291 1197 408
rect 1251 366 1317 376
rect 1251 332 1267 366
rect 1301 364 1317 366
rect 1482 364 1512 549
rect 1554 477 1608 493
rect 1554 443 1564 477
rect 1598 443 1608 477
rect 1554 427 1608 443
rect 1301 334 1512 364
rect 1301 332 1317 334
rect 1251 322 1317 332
rect 1155 280 1209 291
rect 1155 275 1512 280
rect 1155 241 1165 275
rect 1199 250 1512 275
rect 1199 241 1209 250
rect 1155 225 1209 241
rect 362 146 494 176
rect 362 131 392 146
rect 464 51 494 146
rect 1251 198 1317 208
rect 1251 164 1267 198
rect 1301 196 1317 198
rect 1301 166 1426 196
rect 1301 164 1317 166
rect 1251 154 1317 164
rect 1396 131 1426 166
rect 1482 131 1512 250
rect 1566 219 1596 427
rect 1662 275 1692 549
rect 1794 359 1824 433
rect 1782 343 1836 359
rect 1782 309 1792 343
rect 1826 309 1836 343
rect 1782 293 1836 309
rect 1650 259 1704 275
rect 1650 225 1660 259
rect 1694 225 1704 259
rect 1554 203 1608 219
rect 1650 209 1704 225
rect 1554 169 1564 203
rect 1598 169 1608 203
rect 1554 153 1608 169
rect 1662 131 1692 209
rect 1794 175 1824 293
rect 632 93 662 119
rect 718 93 748 119
rect 981 93 1011 119
rect 1067 93 1097 119
rect 1257 85 1311 101
rect 1257 51 1267 85
rect 1301 51 1311 85
rect 230 21 260 47
rect 362 21 392 47
rect 464 21 1311 51
rect 1396 21 1426 47
rect 1482 21 1512 47
rect 1662 21 1692 47
rect 1794 21 1824 47
<< polycont >>
rect 228 341 262 375
rect 546 443 580 477
rect 360 273 394 307
rect 843 468 877 502
rect 546 241 580 275
rect 843 300 877 334
rect 1065 377 1099 411
rect 1165 424 1199 458
rect 979 241 1013 275
rect 1267 332 1301 366
rect 1564 443 1598 477
rect 1165 241 1199 275
rect 1267 164 1301 198
rect 1792 309 1826 343
rect 1660 225 1694 259
rect 1564 169 1598 203
rect 1267 51 1301 85
<< locali >>
rect 0 663 29 697
rect 63 663 121 697
rect 155 663 213 697
rect 247 663 305 697
rect 339 663 397 697
rect 431 663 489 697
rect 523 663 581 697
rect 615 663 673 697
rect 707 663 765 697
rect 799 663 857 697
rect 891 663 949 697
rect 983 663 1041 697
rect 1075 663 1133 697
rect 1167 663 1225 697
rect 1259 663 1317 697
rect 1351 663 1409 697
rect 1443 663 1501 697
rect 1535 663 1593 697
rect 1627 663 1685 697
rect 1719 663 1777 697
rect 1811 663 1869 697
rect 1903 663 1932 697
rect 143 609 177 625
rect 143 307 177 575
rect 294 621 328 663
rect 294 571 328 587
rect 546 609 580 625
rect 546 477 580 575
rect 673 609 707 625
rect 530 443 546 477
rect 580 443 596 477
rect 673 375 707 575
rect 212 341 228 375
rect 262 341 707 375
rect 143 273 360 307
rect 394 273 410 307
rect 143 105 177 273
rect 530 241 546 275
rect 580 241 596 275
rect 546 165 580 241
rect 143 55 177 71
rect 294 93 328 109
rect 546 105 580 131
rect 673 165 707 341
rect 673 115 707 131
rect 759 609 793 625
rect 759 165 793 575
rect 843 609 877 625
rect 1022 621 1056 663
rect 843 575 936 609
rect 970 575 986 609
rect 843 502 877 575
rect 1022 571 1056 587
rect 1165 609 1199 625
rect 827 468 843 502
rect 877 468 893 502
rect 843 343 877 468
rect 1165 458 1199 575
rect 1351 609 1385 625
rect 1149 424 1165 458
rect 1199 424 1215 458
rect 1049 377 1065 411
rect 1099 377 1115 411
rect 1251 343 1267 366
rect 843 334 1267 343
rect 827 300 843 334
rect 877 332 1267 334
rect 1301 332 1317 366
rect 877 309 1301 332
rect 877 300 893 309
rect 843 165 877 300
rect 963 241 979 275
rect 1013 241 1165 275
rect 1199 241 1215 275
rect 1022 165 1056 181
rect 843 131 936 165
rect 970 131 986 165
rect 759 115 793 131
rect 387 71 403 105
rect 437 71 580 105
rect 294 17 328 59
rect 1022 17 1056 131
rect 1165 165 1199 241
rect 1267 198 1301 309
rect 1251 164 1267 198
rect 1301 164 1317 198
rect 1165 115 1199 131
rect 1351 105 1385 575
rect 1251 51 1267 85
rect 1301 71 1351 85
rect 1301 51 1385 71
rect 1437 609 1471 625
rect 1564 609 1598 625
rect 1507 575 1523 609
rect 1557 575 1598 609
rect 1437 343 1471 575
rect 1564 477 1598 575
rect 1726 621 1760 663
rect 1726 571 1760 587
rect 1860 609 1894 625
rect 1548 443 1564 477
rect 1598 443 1614 477
rect 1792 343 1826 359
rect 1437 309 1792 343
rect 1437 105 1471 309
rect 1792 293 1826 309
rect 1860 259 1894 575
rect 1644 225 1660 259
rect 1694 225 1894 259
rect 1564 203 1598 219
rect 1564 105 1598 169
rect 1507 71 1523 105
rect 1557 71 1598 105
rect 1726 93 1760 109
rect 1437 55 1471 71
rect 1726 17 1760 59
rect 1860 105 1894 225
rect 1860 55 1894 71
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
<< viali >>
rect 29 663 63 697
rect 121 663 155 697
rect 213 663 247 697
rect 305 663 339 697
rect 397 663 431 697
rect 489 663 523 697
rect 581 663 615 697
rect 673 663 707 697
rect 765 663 799 697
rect 857 663 891 697
rect 949 663 983 697
rect 1041 663 1075 697
rect 1133 663 1167 697
rect 1225 663 1259 697
rect 1317 663 1351 697
rect 1409 663 1443 697
rect 1501 663 1535 697
rect 1593 663 1627 697
rect 1685 663 1719 697
rect 1777 663 1811 697
rect 1869 663 1903 697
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
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 697 1932 728
rect 0 663 29 697
rect 63 663 121 697
rect 155 663 213 697
rect 247 663 305 697
rect 339 663 397 697
rect 431 663 489 697
rect 523 663 581 697
rect 615 663 673 697
rect 707 663 765 697
rect 799 663 857 697
rect 891 663 949 697
rect 983 663 1041 697
rect 1075 663 1133 697
rect 1167 663 1225 697
rect 1259 663 1317 697
rect 1351 663 1409 697
rect 1443 663 1501 697
rect 1535 663 1593 697
rect 1627 663 1685 697
rect 1719 663 1777 697
rect 1811 663 1869 697
rect 1903 663 1932 697
rect 0 632 1932 663
rect 0 17 1932 48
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
rlabel locali 1049 377 1115 411 0 CK
port 1 nsew signal input
rlabel locali 759 260 793 294 0 D
port 2 nsew signal input
rlabel locali 1860 380 1894 414 0 Q
port 3 nsew signal output
rlabel metal1 0 -48 1932 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 100 100 140 140 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 100 580 140 620 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 632 1932 728 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1932 680
string LEFclass CORE
string LEFsite ecsite
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 297 1932 680
string MASKHINTS_NSDM 0 -38 1932 297
string MASKHINTS_PSDM 0 297 1932 718
<< end >>
