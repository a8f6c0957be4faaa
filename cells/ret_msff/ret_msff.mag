magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 297 2024 718
<< pwell >>
rect 0 0 2024 297
<< nmos >>
rect 231 47 261 132
rect 363 47 393 131
rect 633 119 663 203
rect 719 119 749 203
rect 982 119 1012 203
rect 1068 119 1098 203
rect 1397 47 1427 131
rect 1483 47 1513 131
rect 1663 47 1693 131
rect 1795 47 1825 175
<< pmoshvt >>
rect 231 549 261 633
rect 363 549 393 633
rect 633 549 663 633
rect 719 549 749 633
rect 982 505 1012 633
rect 1068 505 1098 633
rect 1397 549 1427 633
rect 1483 549 1513 633
rect 1663 549 1693 633
rect 1795 433 1825 633
<< ndiff >>
rect 132 105 231 132
rect 132 71 144 105
rect 178 71 231 105
rect 132 47 231 71
rect 261 131 313 132
rect 261 93 363 131
rect 261 59 295 93
rect 329 59 363 93
rect 261 47 363 59
rect 393 105 450 131
rect 393 71 404 105
rect 438 71 450 105
rect 393 47 450 71
rect 510 165 633 203
rect 510 131 547 165
rect 581 131 633 165
rect 510 119 633 131
rect 663 165 719 203
rect 663 131 674 165
rect 708 131 719 165
rect 663 119 719 131
rect 749 165 806 203
rect 749 131 760 165
rect 794 131 806 165
rect 749 119 806 131
rect 925 165 982 203
rect 925 131 937 165
rect 971 131 982 165
rect 925 119 982 131
rect 1012 165 1068 203
rect 1012 131 1023 165
rect 1057 131 1068 165
rect 1012 119 1068 131
rect 1098 165 1212 203
rect 1098 131 1166 165
rect 1200 131 1212 165
rect 1743 131 1795 175
rect 1098 119 1212 131
rect 1340 105 1397 131
rect 1340 71 1352 105
rect 1386 71 1397 105
rect 1340 47 1397 71
rect 1427 105 1483 131
rect 1427 71 1438 105
rect 1472 71 1483 105
rect 1427 47 1483 71
rect 1513 105 1663 131
rect 1513 71 1524 105
rect 1558 71 1663 105
rect 1513 47 1663 71
rect 1693 93 1795 131
rect 1693 59 1727 93
rect 1761 59 1795 93
rect 1693 47 1795 59
rect 1825 105 1923 175
rect 1825 71 1877 105
rect 1911 71 1923 105
rect 1825 47 1923 71
<< pdiff >>
rect 132 609 231 633
rect 132 575 144 609
rect 178 575 231 609
rect 132 549 231 575
rect 261 621 363 633
rect 261 587 295 621
rect 329 587 363 621
rect 261 549 363 587
rect 393 609 633 633
rect 393 575 547 609
rect 581 575 633 609
rect 393 549 633 575
rect 663 609 719 633
rect 663 575 674 609
rect 708 575 719 609
rect 663 549 719 575
rect 749 609 806 633
rect 749 575 760 609
rect 794 575 806 609
rect 749 549 806 575
rect 925 609 982 633
rect 925 575 937 609
rect 971 575 982 609
rect 925 505 982 575
rect 1012 621 1068 633
rect 1012 587 1023 621
rect 1057 587 1068 621
rect 1012 505 1068 587
rect 1098 609 1212 633
rect 1098 575 1166 609
rect 1200 575 1212 609
rect 1098 505 1212 575
rect 1340 609 1397 633
rect 1340 575 1352 609
rect 1386 575 1397 609
rect 1340 549 1397 575
rect 1427 609 1483 633
rect 1427 575 1438 609
rect 1472 575 1483 609
rect 1427 549 1483 575
rect 1513 609 1663 633
rect 1513 575 1524 609
rect 1558 575 1663 609
rect 1513 549 1663 575
rect 1693 621 1795 633
rect 1693 587 1727 621
rect 1761 587 1795 621
rect 1693 549 1795 587
rect 1743 433 1795 549
rect 1825 609 1923 633
rect 1825 575 1877 609
rect 1911 575 1923 609
rect 1825 433 1923 575
<< ndiffc >>
rect 144 71 178 105
rect 295 59 329 93
rect 404 71 438 105
rect 547 131 581 165
rect 674 131 708 165
rect 760 131 794 165
rect 937 131 971 165
rect 1023 131 1057 165
rect 1166 131 1200 165
rect 1352 71 1386 105
rect 1438 71 1472 105
rect 1524 71 1558 105
rect 1727 59 1761 93
rect 1877 71 1911 105
<< pdiffc >>
rect 144 575 178 609
rect 295 587 329 621
rect 547 575 581 609
rect 674 575 708 609
rect 760 575 794 609
rect 937 575 971 609
rect 1023 587 1057 621
rect 1166 575 1200 609
rect 1352 575 1386 609
rect 1438 575 1472 609
rect 1524 575 1558 609
rect 1727 587 1761 621
rect 1877 575 1911 609
<< poly >>
rect 231 633 261 659
rect 363 633 393 659
rect 633 633 663 659
rect 719 633 749 659
rect 982 633 1012 659
rect 1068 633 1098 659
rect 1397 633 1427 659
rect 1483 633 1513 659
rect 1663 633 1693 659
rect 1795 633 1825 659
rect 231 391 261 549
rect 219 375 273 391
rect 219 341 229 375
rect 263 341 273 375
rect 219 325 273 341
rect 231 132 261 325
rect 363 323 393 549
rect 537 477 591 493
rect 537 443 547 477
rect 581 443 591 477
rect 537 427 591 443
rect 351 307 405 323
rect 351 273 361 307
rect 395 273 405 307
rect 549 291 579 427
rect 633 416 663 549
rect 719 500 749 549
rect 828 502 894 512
rect 828 500 844 502
rect 719 470 844 500
rect 828 468 844 470
rect 878 468 894 502
rect 828 458 894 468
rect 982 416 1012 505
rect 1068 427 1098 505
rect 1156 458 1210 474
rect 633 386 1012 416
rect 828 334 894 344
rect 828 332 844 334
rect 633 302 844 332
rect 351 257 405 273
rect 537 275 591 291
rect 363 176 393 257
rect 537 241 547 275
rect 581 241 591 275
rect 537 225 591 241
rect 633 203 663 302
rect 828 300 844 302
rect 878 300 894 334
rect 828 290 894 300
rect 982 291 1012 386
rect 1056 411 1110 427
rect 1056 377 1066 411
rect 1100 377 1110 411
rect 1156 424 1166 458
rect 1200 448 1210 458
rect 1397 448 1427 549
rect 1200 424 1427 448
rect 1156 418 1427 424
rect 1156 408 1210 418
rect 1056 361 1110 377
rect 970 275 1024 291
rect 970 248 980 275
rect 719 241 980 248
rect 1014 241 1024 275
rect 719 225 1024 241
rect 719 218 1012 225
rect 719 203 749 218
rect 982 203 1012 218
rect 1068 203 1098 361
rect 1168 291 1198 408
rect 1252 366 1318 376
rect 1252 332 1268 366
rect 1302 364 1318 366
rect 1483 364 1513 549
rect 1555 477 1609 493
rect 1555 443 1565 477
rect 1599 443 1609 477
rect 1555 427 1609 443
rect 1302 334 1513 364
rect 1302 332 1318 334
rect 1252 322 1318 332
rect 1156 280 1210 291
rect 1156 275 1513 280
rect 1156 241 1166 275
rect 1200 250 1513 275
rect 1200 241 1210 250
rect 1156 225 1210 241
rect 363 146 495 176
rect 363 131 393 146
rect 465 51 495 146
rect 1252 198 1318 208
rect 1252 164 1268 198
rect 1302 196 1318 198
rect 1302 166 1427 196
rect 1302 164 1318 166
rect 1252 154 1318 164
rect 1397 131 1427 166
rect 1483 131 1513 250
rect 1567 219 1597 427
rect 1663 291 1693 549
rect 1795 359 1825 433
rect 1783 343 1837 359
rect 1783 309 1793 343
rect 1827 309 1837 343
rect 1783 293 1837 309
rect 1651 275 1705 291
rect 1651 241 1661 275
rect 1695 241 1705 275
rect 1651 225 1705 241
rect 1555 203 1609 219
rect 1555 169 1565 203
rect 1599 169 1609 203
rect 1555 153 1609 169
rect 1663 131 1693 225
rect 1795 175 1825 293
rect 633 93 663 119
rect 719 93 749 119
rect 982 93 1012 119
rect 1068 93 1098 119
rect 1258 85 1312 101
rect 1258 51 1268 85
rect 1302 51 1312 85
rect 231 21 261 47
rect 363 21 393 47
rect 465 21 1312 51
rect 1397 21 1427 47
rect 1483 21 1513 47
rect 1663 21 1693 47
rect 1795 21 1825 47
<< polycont >>
rect 229 341 263 375
rect 547 443 581 477
rect 361 273 395 307
rect 844 468 878 502
rect 547 241 581 275
rect 844 300 878 334
rect 1066 377 1100 411
rect 1166 424 1200 458
rect 980 241 1014 275
rect 1268 332 1302 366
rect 1565 443 1599 477
rect 1166 241 1200 275
rect 1268 164 1302 198
rect 1793 309 1827 343
rect 1661 241 1695 275
rect 1565 169 1599 203
rect 1268 51 1302 85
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
rect 1903 663 1961 697
rect 1995 663 2024 697
rect 144 609 178 625
rect 144 307 178 575
rect 295 621 329 663
rect 295 571 329 587
rect 547 609 581 625
rect 547 477 581 575
rect 674 609 708 625
rect 531 443 547 477
rect 581 443 597 477
rect 674 375 708 575
rect 213 341 229 375
rect 263 341 708 375
rect 144 273 361 307
rect 395 273 411 307
rect 144 105 178 273
rect 531 241 547 275
rect 581 241 597 275
rect 547 165 581 241
rect 144 55 178 71
rect 295 93 329 109
rect 547 105 581 131
rect 674 165 708 341
rect 674 115 708 131
rect 760 609 794 625
rect 760 165 794 575
rect 844 609 878 625
rect 1023 621 1057 663
rect 844 575 937 609
rect 971 575 987 609
rect 844 502 878 575
rect 1023 571 1057 587
rect 1166 609 1200 625
rect 828 468 844 502
rect 878 468 894 502
rect 844 343 878 468
rect 1166 458 1200 575
rect 1352 609 1386 625
rect 1150 424 1166 458
rect 1200 424 1216 458
rect 1050 377 1066 411
rect 1100 377 1116 411
rect 1252 343 1268 366
rect 844 334 1268 343
rect 828 300 844 334
rect 878 332 1268 334
rect 1302 332 1318 366
rect 878 309 1302 332
rect 878 300 894 309
rect 844 165 878 300
rect 964 241 980 275
rect 1014 241 1166 275
rect 1200 241 1216 275
rect 1023 165 1057 181
rect 844 131 937 165
rect 971 131 987 165
rect 760 115 794 131
rect 388 71 404 105
rect 438 71 581 105
rect 295 17 329 59
rect 1023 17 1057 131
rect 1166 165 1200 241
rect 1268 198 1302 309
rect 1252 164 1268 198
rect 1302 164 1318 198
rect 1166 115 1200 131
rect 1352 105 1386 575
rect 1252 51 1268 85
rect 1302 71 1352 85
rect 1302 51 1386 71
rect 1438 609 1472 625
rect 1565 609 1599 625
rect 1508 575 1524 609
rect 1558 575 1599 609
rect 1438 343 1472 575
rect 1565 477 1599 575
rect 1727 621 1761 663
rect 1727 571 1761 587
rect 1877 609 1911 625
rect 1549 443 1565 477
rect 1599 443 1615 477
rect 1438 309 1793 343
rect 1827 309 1843 343
rect 1438 105 1472 309
rect 1877 275 1911 575
rect 1645 241 1661 275
rect 1695 241 1911 275
rect 1549 169 1565 203
rect 1599 169 1615 203
rect 1565 105 1599 169
rect 1508 71 1524 105
rect 1558 71 1599 105
rect 1727 93 1761 109
rect 1438 55 1472 71
rect 1727 17 1761 59
rect 1877 105 1911 241
rect 1877 55 1911 71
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
rect 1903 -17 1961 17
rect 1995 -17 2024 17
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
rect 1961 663 1995 697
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
rect 1961 -17 1995 17
<< metal1 >>
rect 0 697 2024 728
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
rect 1903 663 1961 697
rect 1995 663 2024 697
rect 0 632 2024 663
rect 0 17 2024 48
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
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< labels >>
rlabel locali 1050 377 1116 411 0 CK
port 1 nsew signal input
rlabel locali 760 260 794 294 0 D
port 2 nsew signal input
rlabel locali 1877 380 1911 414 0 Q
port 3 nsew signal output
rlabel metal1 0 -48 2024 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 100 100 140 140 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 100 580 140 620 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 632 2024 728 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2024 680
string LEFclass CORE
string LEFsite ecsite
string LEFsymmetry X Y
<< end >>
