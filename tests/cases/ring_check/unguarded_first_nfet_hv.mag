magic
tech sky130A
magscale 1 2
timestamp 1797757993
<< dnwell >>
rect -180 100 460 1100
rect 956 -44 1836 1236
<< nwell >>
rect 876 1030 1916 1316
rect 876 162 1162 1030
rect 1630 162 1916 1030
rect 876 -124 1916 162
<< mvnmos >>
rect 87 439 187 839
rect 1346 439 1446 839
<< mvndiff >>
rect 30 823 87 839
rect 30 455 42 823
rect 76 455 87 823
rect 30 439 87 455
rect 187 823 244 839
rect 187 455 198 823
rect 232 455 244 823
rect 187 439 244 455
rect 1289 823 1346 839
rect 1289 455 1301 823
rect 1335 455 1346 823
rect 1289 439 1346 455
rect 1446 823 1503 839
rect 1446 455 1457 823
rect 1491 455 1503 823
rect 1446 439 1503 455
<< mvndiffc >>
rect 42 455 76 823
rect 198 455 232 823
rect 1301 455 1335 823
rect 1457 455 1491 823
<< mvpsubdiff >>
rect 0 341 274 365
rect 0 295 24 341
rect 250 295 274 341
rect 0 271 274 295
rect 1259 341 1533 365
rect 1259 295 1283 341
rect 1509 295 1533 341
rect 1259 271 1533 295
<< mvnsubdiff >>
rect 1000 1161 1792 1192
rect 1000 1127 1031 1161
rect 1065 1127 1129 1161
rect 1163 1127 1229 1161
rect 1263 1127 1329 1161
rect 1363 1127 1429 1161
rect 1463 1127 1529 1161
rect 1563 1127 1629 1161
rect 1663 1127 1727 1161
rect 1761 1127 1792 1161
rect 1000 1096 1792 1127
rect 1000 1063 1096 1096
rect 1000 1029 1031 1063
rect 1065 1029 1096 1063
rect 1000 963 1096 1029
rect 1000 929 1031 963
rect 1065 929 1096 963
rect 1000 863 1096 929
rect 1696 1063 1792 1096
rect 1696 1029 1727 1063
rect 1761 1029 1792 1063
rect 1696 963 1792 1029
rect 1696 929 1727 963
rect 1761 929 1792 963
rect 1000 829 1031 863
rect 1065 829 1096 863
rect 1696 863 1792 929
rect 1000 763 1096 829
rect 1000 729 1031 763
rect 1065 729 1096 763
rect 1000 663 1096 729
rect 1000 629 1031 663
rect 1065 629 1096 663
rect 1000 563 1096 629
rect 1000 529 1031 563
rect 1065 529 1096 563
rect 1000 463 1096 529
rect 1000 429 1031 463
rect 1065 429 1096 463
rect 1696 829 1727 863
rect 1761 829 1792 863
rect 1696 763 1792 829
rect 1696 729 1727 763
rect 1761 729 1792 763
rect 1696 663 1792 729
rect 1696 629 1727 663
rect 1761 629 1792 663
rect 1696 563 1792 629
rect 1696 529 1727 563
rect 1761 529 1792 563
rect 1696 463 1792 529
rect 1000 363 1096 429
rect 1696 429 1727 463
rect 1761 429 1792 463
rect 1000 329 1031 363
rect 1065 329 1096 363
rect 1000 263 1096 329
rect 1696 363 1792 429
rect 1696 329 1727 363
rect 1761 329 1792 363
rect 1000 229 1031 263
rect 1065 229 1096 263
rect 1000 163 1096 229
rect 1000 129 1031 163
rect 1065 129 1096 163
rect 1000 96 1096 129
rect 1696 263 1792 329
rect 1696 229 1727 263
rect 1761 229 1792 263
rect 1696 163 1792 229
rect 1696 129 1727 163
rect 1761 129 1792 163
rect 1696 96 1792 129
rect 1000 65 1792 96
rect 1000 31 1031 65
rect 1065 31 1129 65
rect 1163 31 1229 65
rect 1263 31 1329 65
rect 1363 31 1429 65
rect 1463 31 1529 65
rect 1563 31 1629 65
rect 1663 31 1727 65
rect 1761 31 1792 65
rect 1000 0 1792 31
<< mvpsubdiffcont >>
rect 24 295 250 341
rect 1283 295 1509 341
<< mvnsubdiffcont >>
rect 1031 1127 1065 1161
rect 1129 1127 1163 1161
rect 1229 1127 1263 1161
rect 1329 1127 1363 1161
rect 1429 1127 1463 1161
rect 1529 1127 1563 1161
rect 1629 1127 1663 1161
rect 1727 1127 1761 1161
rect 1031 1029 1065 1063
rect 1031 929 1065 963
rect 1727 1029 1761 1063
rect 1727 929 1761 963
rect 1031 829 1065 863
rect 1031 729 1065 763
rect 1031 629 1065 663
rect 1031 529 1065 563
rect 1031 429 1065 463
rect 1727 829 1761 863
rect 1727 729 1761 763
rect 1727 629 1761 663
rect 1727 529 1761 563
rect 1727 429 1761 463
rect 1031 329 1065 363
rect 1727 329 1761 363
rect 1031 229 1065 263
rect 1031 129 1065 163
rect 1727 229 1761 263
rect 1727 129 1761 163
rect 1031 31 1065 65
rect 1129 31 1163 65
rect 1229 31 1263 65
rect 1329 31 1363 65
rect 1429 31 1463 65
rect 1529 31 1563 65
rect 1629 31 1663 65
rect 1727 31 1761 65
<< poly >>
rect 87 911 187 921
rect 87 877 120 911
rect 154 877 187 911
rect 87 839 187 877
rect 1346 911 1446 921
rect 1346 877 1379 911
rect 1413 877 1446 911
rect 1346 839 1446 877
rect 87 413 187 439
rect 1346 413 1446 439
<< polycont >>
rect 120 877 154 911
rect 1379 877 1413 911
<< locali >>
rect 1000 1161 1096 1192
rect 1696 1161 1792 1192
rect 1000 1127 1031 1161
rect 1065 1127 1129 1161
rect 1163 1127 1229 1161
rect 1263 1127 1329 1161
rect 1363 1127 1429 1161
rect 1463 1127 1529 1161
rect 1563 1127 1629 1161
rect 1663 1127 1727 1161
rect 1761 1127 1792 1161
rect 1000 1096 1096 1127
rect 1696 1096 1792 1127
rect 1031 1063 1065 1096
rect 1031 963 1065 1029
rect 97 877 120 911
rect 154 877 177 911
rect 1031 863 1065 929
rect 1727 1063 1761 1096
rect 1727 963 1761 1029
rect 1356 877 1379 911
rect 1413 877 1436 911
rect 42 823 76 839
rect 42 439 76 455
rect 198 823 232 839
rect 198 439 232 455
rect 1727 863 1761 929
rect 1031 763 1065 829
rect 1031 663 1065 729
rect 1031 563 1065 629
rect 1031 463 1065 529
rect 1301 823 1335 839
rect 1301 439 1335 455
rect 1457 823 1491 839
rect 1457 439 1491 455
rect 1727 763 1761 829
rect 1727 663 1761 729
rect 1727 563 1761 629
rect 1727 463 1761 529
rect 1031 363 1065 429
rect 0 341 274 357
rect 0 295 24 341
rect 250 295 274 341
rect 0 279 274 295
rect 1727 363 1761 429
rect 1031 263 1065 329
rect 1259 341 1533 357
rect 1259 295 1283 341
rect 1509 295 1533 341
rect 1259 279 1533 295
rect 1031 163 1065 229
rect 1031 96 1065 129
rect 1727 263 1761 329
rect 1727 163 1761 229
rect 1727 96 1761 129
rect 1000 65 1096 96
rect 1696 65 1792 96
rect 1000 31 1031 65
rect 1065 31 1129 65
rect 1163 31 1229 65
rect 1263 31 1329 65
rect 1363 31 1429 65
rect 1463 31 1529 65
rect 1563 31 1629 65
rect 1663 31 1727 65
rect 1761 31 1792 65
rect 1000 0 1096 31
rect 1696 0 1792 31
<< viali >>
rect 1031 1127 1065 1161
rect 1129 1127 1163 1161
rect 1229 1127 1263 1161
rect 1329 1127 1363 1161
rect 1429 1127 1463 1161
rect 1529 1127 1563 1161
rect 1629 1127 1663 1161
rect 1727 1127 1761 1161
rect 1031 1029 1065 1063
rect 1031 929 1065 963
rect 120 877 154 911
rect 1727 1029 1761 1063
rect 1727 929 1761 963
rect 1379 877 1413 911
rect 42 455 76 823
rect 198 455 232 823
rect 1031 829 1065 863
rect 1031 729 1065 763
rect 1031 629 1065 663
rect 1031 529 1065 563
rect 1031 429 1065 463
rect 1301 455 1335 823
rect 1457 455 1491 823
rect 1727 829 1761 863
rect 1727 729 1761 763
rect 1727 629 1761 663
rect 1727 529 1761 563
rect 24 295 250 341
rect 1031 329 1065 363
rect 1727 429 1761 463
rect 1283 295 1509 341
rect 1727 329 1761 363
rect 1031 229 1065 263
rect 1031 129 1065 163
rect 1727 229 1761 263
rect 1727 129 1761 163
rect 1031 31 1065 65
rect 1129 31 1163 65
rect 1229 31 1263 65
rect 1329 31 1363 65
rect 1429 31 1463 65
rect 1529 31 1563 65
rect 1629 31 1663 65
rect 1727 31 1761 65
<< metal1 >>
rect 1000 1173 1096 1192
rect 1696 1173 1792 1192
rect 1000 1161 1792 1173
rect 1000 1127 1031 1161
rect 1065 1127 1129 1161
rect 1163 1127 1229 1161
rect 1263 1127 1329 1161
rect 1363 1127 1429 1161
rect 1463 1127 1529 1161
rect 1563 1127 1629 1161
rect 1663 1127 1727 1161
rect 1761 1127 1792 1161
rect 1000 1115 1792 1127
rect 1000 1096 1096 1115
rect 1696 1096 1792 1115
rect 1019 1063 1077 1096
rect 1019 1029 1031 1063
rect 1065 1029 1077 1063
rect 1019 963 1077 1029
rect 1019 929 1031 963
rect 1065 929 1077 963
rect 97 911 177 917
rect 97 877 120 911
rect 154 877 177 911
rect 97 871 177 877
rect 1019 863 1077 929
rect 1715 1063 1773 1096
rect 1715 1029 1727 1063
rect 1761 1029 1773 1063
rect 1715 963 1773 1029
rect 1715 929 1727 963
rect 1761 929 1773 963
rect 1356 911 1436 917
rect 1356 877 1379 911
rect 1413 877 1436 911
rect 1356 871 1436 877
rect 33 823 85 839
rect 33 455 42 823
rect 76 455 85 823
rect 33 439 85 455
rect 189 823 241 839
rect 189 455 198 823
rect 232 455 241 823
rect 189 439 241 455
rect 1019 829 1031 863
rect 1065 829 1077 863
rect 1715 863 1773 929
rect 1019 763 1077 829
rect 1019 729 1031 763
rect 1065 729 1077 763
rect 1019 663 1077 729
rect 1019 629 1031 663
rect 1065 629 1077 663
rect 1019 563 1077 629
rect 1019 529 1031 563
rect 1065 529 1077 563
rect 1019 463 1077 529
rect 1019 429 1031 463
rect 1065 429 1077 463
rect 1292 823 1344 839
rect 1292 455 1301 823
rect 1335 455 1344 823
rect 1292 439 1344 455
rect 1448 823 1500 839
rect 1448 455 1457 823
rect 1491 455 1500 823
rect 1448 439 1500 455
rect 1715 829 1727 863
rect 1761 829 1773 863
rect 1715 763 1773 829
rect 1715 729 1727 763
rect 1761 729 1773 763
rect 1715 663 1773 729
rect 1715 629 1727 663
rect 1761 629 1773 663
rect 1715 563 1773 629
rect 1715 529 1727 563
rect 1761 529 1773 563
rect 1715 463 1773 529
rect 1019 363 1077 429
rect 0 341 274 353
rect 0 295 24 341
rect 250 295 274 341
rect 0 283 274 295
rect 1019 329 1031 363
rect 1065 329 1077 363
rect 1715 429 1727 463
rect 1761 429 1773 463
rect 1715 363 1773 429
rect 1019 263 1077 329
rect 1259 341 1533 353
rect 1259 295 1283 341
rect 1509 295 1533 341
rect 1259 283 1533 295
rect 1715 329 1727 363
rect 1761 329 1773 363
rect 1019 229 1031 263
rect 1065 229 1077 263
rect 1019 163 1077 229
rect 1019 129 1031 163
rect 1065 129 1077 163
rect 1019 96 1077 129
rect 1715 263 1773 329
rect 1715 229 1727 263
rect 1761 229 1773 263
rect 1715 163 1773 229
rect 1715 129 1727 163
rect 1761 129 1773 163
rect 1715 96 1773 129
rect 1000 77 1096 96
rect 1696 77 1792 96
rect 1000 65 1792 77
rect 1000 31 1031 65
rect 1065 31 1129 65
rect 1163 31 1229 65
rect 1263 31 1329 65
rect 1363 31 1429 65
rect 1463 31 1529 65
rect 1563 31 1629 65
rect 1663 31 1727 65
rect 1761 31 1792 65
rect 1000 19 1792 31
rect 1000 0 1096 19
rect 1696 0 1792 19
<< end >>
