magic
tech sky130A
magscale 1 2
timestamp 1797757993
<< dnwell >>
rect -44 -44 836 1236
<< nwell >>
rect -124 1030 916 1316
rect -124 162 162 1030
rect 630 162 916 1030
rect -124 -124 916 162
<< mvnmos >>
rect 346 439 446 839
<< mvndiff >>
rect 289 823 346 839
rect 289 455 301 823
rect 335 455 346 823
rect 289 439 346 455
rect 446 823 503 839
rect 446 455 457 823
rect 491 455 503 823
rect 446 439 503 455
<< mvndiffc >>
rect 301 455 335 823
rect 457 455 491 823
<< mvpsubdiff >>
rect 259 341 533 365
rect 259 295 283 341
rect 509 295 533 341
rect 259 271 533 295
<< mvnsubdiff >>
rect 0 1161 296 1192
rect 0 1127 31 1161
rect 65 1127 129 1161
rect 163 1127 229 1161
rect 263 1127 296 1161
rect 0 1096 296 1127
rect 396 1161 792 1192
rect 396 1127 429 1161
rect 463 1127 529 1161
rect 563 1127 629 1161
rect 663 1127 727 1161
rect 761 1127 792 1161
rect 396 1096 792 1127
rect 0 1063 96 1096
rect 0 1029 31 1063
rect 65 1029 96 1063
rect 0 963 96 1029
rect 0 929 31 963
rect 65 929 96 963
rect 0 863 96 929
rect 696 1063 792 1096
rect 696 1029 727 1063
rect 761 1029 792 1063
rect 696 963 792 1029
rect 696 929 727 963
rect 761 929 792 963
rect 0 829 31 863
rect 65 829 96 863
rect 696 863 792 929
rect 0 763 96 829
rect 0 729 31 763
rect 65 729 96 763
rect 0 663 96 729
rect 0 629 31 663
rect 65 629 96 663
rect 0 563 96 629
rect 0 529 31 563
rect 65 529 96 563
rect 0 463 96 529
rect 0 429 31 463
rect 65 429 96 463
rect 696 829 727 863
rect 761 829 792 863
rect 696 763 792 829
rect 696 729 727 763
rect 761 729 792 763
rect 696 663 792 729
rect 696 629 727 663
rect 761 629 792 663
rect 696 563 792 629
rect 696 529 727 563
rect 761 529 792 563
rect 696 463 792 529
rect 0 363 96 429
rect 696 429 727 463
rect 761 429 792 463
rect 0 329 31 363
rect 65 329 96 363
rect 0 263 96 329
rect 696 363 792 429
rect 696 329 727 363
rect 761 329 792 363
rect 0 229 31 263
rect 65 229 96 263
rect 0 163 96 229
rect 0 129 31 163
rect 65 129 96 163
rect 0 96 96 129
rect 696 263 792 329
rect 696 229 727 263
rect 761 229 792 263
rect 696 163 792 229
rect 696 129 727 163
rect 761 129 792 163
rect 696 96 792 129
rect 0 65 792 96
rect 0 31 31 65
rect 65 31 129 65
rect 163 31 229 65
rect 263 31 329 65
rect 363 31 429 65
rect 463 31 529 65
rect 563 31 629 65
rect 663 31 727 65
rect 761 31 792 65
rect 0 0 792 31
<< mvpsubdiffcont >>
rect 283 295 509 341
<< mvnsubdiffcont >>
rect 31 1127 65 1161
rect 129 1127 163 1161
rect 229 1127 263 1161
rect 429 1127 463 1161
rect 529 1127 563 1161
rect 629 1127 663 1161
rect 727 1127 761 1161
rect 31 1029 65 1063
rect 31 929 65 963
rect 727 1029 761 1063
rect 727 929 761 963
rect 31 829 65 863
rect 31 729 65 763
rect 31 629 65 663
rect 31 529 65 563
rect 31 429 65 463
rect 727 829 761 863
rect 727 729 761 763
rect 727 629 761 663
rect 727 529 761 563
rect 727 429 761 463
rect 31 329 65 363
rect 727 329 761 363
rect 31 229 65 263
rect 31 129 65 163
rect 727 229 761 263
rect 727 129 761 163
rect 31 31 65 65
rect 129 31 163 65
rect 229 31 263 65
rect 329 31 363 65
rect 429 31 463 65
rect 529 31 563 65
rect 629 31 663 65
rect 727 31 761 65
<< poly >>
rect 346 911 446 921
rect 346 877 379 911
rect 413 877 446 911
rect 346 839 446 877
rect 346 413 446 439
<< polycont >>
rect 379 877 413 911
<< locali >>
rect 0 1161 96 1192
rect 696 1161 792 1192
rect 0 1127 31 1161
rect 65 1127 129 1161
rect 163 1127 229 1161
rect 263 1127 296 1161
rect 396 1127 429 1161
rect 463 1127 529 1161
rect 563 1127 629 1161
rect 663 1127 727 1161
rect 761 1127 792 1161
rect 0 1096 96 1127
rect 696 1096 792 1127
rect 31 1063 65 1096
rect 31 963 65 1029
rect 31 863 65 929
rect 727 1063 761 1096
rect 727 963 761 1029
rect 356 877 379 911
rect 413 877 436 911
rect 727 863 761 929
rect 31 763 65 829
rect 31 663 65 729
rect 31 563 65 629
rect 31 463 65 529
rect 301 823 335 839
rect 301 439 335 455
rect 457 823 491 839
rect 457 439 491 455
rect 727 763 761 829
rect 727 663 761 729
rect 727 563 761 629
rect 727 463 761 529
rect 31 363 65 429
rect 727 363 761 429
rect 31 263 65 329
rect 259 341 533 357
rect 259 295 283 341
rect 509 295 533 341
rect 259 279 533 295
rect 31 163 65 229
rect 31 96 65 129
rect 727 263 761 329
rect 727 163 761 229
rect 727 96 761 129
rect 0 65 96 96
rect 696 65 792 96
rect 0 31 31 65
rect 65 31 129 65
rect 163 31 229 65
rect 263 31 329 65
rect 363 31 429 65
rect 463 31 529 65
rect 563 31 629 65
rect 663 31 727 65
rect 761 31 792 65
rect 0 0 96 31
rect 696 0 792 31
<< viali >>
rect 31 1127 65 1161
rect 129 1127 163 1161
rect 229 1127 263 1161
rect 429 1127 463 1161
rect 529 1127 563 1161
rect 629 1127 663 1161
rect 727 1127 761 1161
rect 31 1029 65 1063
rect 31 929 65 963
rect 727 1029 761 1063
rect 727 929 761 963
rect 379 877 413 911
rect 31 829 65 863
rect 31 729 65 763
rect 31 629 65 663
rect 31 529 65 563
rect 31 429 65 463
rect 301 455 335 823
rect 457 455 491 823
rect 727 829 761 863
rect 727 729 761 763
rect 727 629 761 663
rect 727 529 761 563
rect 31 329 65 363
rect 727 429 761 463
rect 283 295 509 341
rect 727 329 761 363
rect 31 229 65 263
rect 31 129 65 163
rect 727 229 761 263
rect 727 129 761 163
rect 31 31 65 65
rect 129 31 163 65
rect 229 31 263 65
rect 329 31 363 65
rect 429 31 463 65
rect 529 31 563 65
rect 629 31 663 65
rect 727 31 761 65
<< metal1 >>
rect 0 1173 96 1192
rect 696 1173 792 1192
rect 0 1161 296 1173
rect 0 1127 31 1161
rect 65 1127 129 1161
rect 163 1127 229 1161
rect 263 1127 296 1161
rect 0 1115 296 1127
rect 396 1161 792 1173
rect 396 1127 429 1161
rect 463 1127 529 1161
rect 563 1127 629 1161
rect 663 1127 727 1161
rect 761 1127 792 1161
rect 396 1115 792 1127
rect 0 1096 96 1115
rect 696 1096 792 1115
rect 19 1063 77 1096
rect 19 1029 31 1063
rect 65 1029 77 1063
rect 19 963 77 1029
rect 19 929 31 963
rect 65 929 77 963
rect 19 863 77 929
rect 715 1063 773 1096
rect 715 1029 727 1063
rect 761 1029 773 1063
rect 715 963 773 1029
rect 715 929 727 963
rect 761 929 773 963
rect 356 911 436 917
rect 356 877 379 911
rect 413 877 436 911
rect 356 871 436 877
rect 19 829 31 863
rect 65 829 77 863
rect 715 863 773 929
rect 19 763 77 829
rect 19 729 31 763
rect 65 729 77 763
rect 19 663 77 729
rect 19 629 31 663
rect 65 629 77 663
rect 19 563 77 629
rect 19 529 31 563
rect 65 529 77 563
rect 19 463 77 529
rect 19 429 31 463
rect 65 429 77 463
rect 292 823 344 839
rect 292 455 301 823
rect 335 455 344 823
rect 292 439 344 455
rect 448 823 500 839
rect 448 455 457 823
rect 491 455 500 823
rect 448 439 500 455
rect 715 829 727 863
rect 761 829 773 863
rect 715 763 773 829
rect 715 729 727 763
rect 761 729 773 763
rect 715 663 773 729
rect 715 629 727 663
rect 761 629 773 663
rect 715 563 773 629
rect 715 529 727 563
rect 761 529 773 563
rect 715 463 773 529
rect 19 363 77 429
rect 19 329 31 363
rect 65 329 77 363
rect 715 429 727 463
rect 761 429 773 463
rect 715 363 773 429
rect 19 263 77 329
rect 259 341 533 353
rect 259 295 283 341
rect 509 295 533 341
rect 259 283 533 295
rect 715 329 727 363
rect 761 329 773 363
rect 19 229 31 263
rect 65 229 77 263
rect 19 163 77 229
rect 19 129 31 163
rect 65 129 77 163
rect 19 96 77 129
rect 715 263 773 329
rect 715 229 727 263
rect 761 229 773 263
rect 715 163 773 229
rect 715 129 727 163
rect 761 129 773 163
rect 715 96 773 129
rect 0 77 96 96
rect 696 77 792 96
rect 0 65 792 77
rect 0 31 31 65
rect 65 31 129 65
rect 163 31 229 65
rect 263 31 329 65
rect 363 31 429 65
rect 463 31 529 65
rect 563 31 629 65
rect 663 31 727 65
rect 761 31 792 65
rect 0 19 792 31
rect 0 0 96 19
rect 696 0 792 19
<< end >>
