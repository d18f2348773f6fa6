cigam
A031yks hcet
2 1 elacsgam
3997577971 pmatsemit
>> llewnd <<
6321 638 44- 44- tcer
>> llewn <<
6131 619 0301 421- tcer
0301 261 261 421- tcer
0301 619 261 036 tcer
261 619 421- 421- tcer
>> somnvm <<
938 644 934 643 tcer
>> ffidnvm <<
938 643 328 982 tcer
328 103 554 982 tcer
328 643 554 533 tcer
554 643 934 982 tcer
938 305 328 644 tcer
328 754 554 644 tcer
328 305 554 194 tcer
554 305 934 644 tcer
>> cffidnvm <<
328 533 554 103 tcer
328 194 554 754 tcer
>> ffidbuspvm <<
563 335 143 952 tcer
143 382 592 952 tcer
143 335 592 905 tcer
592 335 172 952 tcer
>> ffidbusnvm <<
2911 297 1611 0 tcer
1611 13 7211 0 tcer
1611 921 7211 56 tcer
1611 922 7211 361 tcer
1611 923 7211 362 tcer
1611 924 7211 363 tcer
1611 925 7211 364 tcer
1611 926 7211 365 tcer
1611 727 7211 366 tcer
1611 297 7211 167 tcer
7211 297 6901 0 tcer
6901 69 3601 0 tcer
3601 13 9201 0 tcer
3601 69 9201 56 tcer
9201 69 369 0 tcer
369 13 929 0 tcer
369 69 929 56 tcer
929 69 368 0 tcer
6901 297 3601 696 tcer
3601 727 9201 696 tcer
3601 297 9201 167 tcer
9201 297 369 696 tcer
369 727 929 696 tcer
369 297 929 167 tcer
368 13 928 0 tcer
368 69 928 56 tcer
929 297 368 696 tcer
928 69 367 0 tcer
367 13 927 0 tcer
367 69 927 56 tcer
927 69 366 0 tcer
366 13 926 0 tcer
366 69 926 56 tcer
926 69 365 0 tcer
365 13 925 0 tcer
365 69 925 56 tcer
925 69 364 0 tcer
364 13 924 0 tcer
364 69 924 56 tcer
368 727 928 696 tcer
368 297 928 167 tcer
928 297 367 696 tcer
367 727 927 696 tcer
367 297 927 167 tcer
927 297 366 696 tcer
366 727 926 696 tcer
366 297 926 167 tcer
926 297 365 696 tcer
365 727 925 696 tcer
365 297 925 167 tcer
925 297 364 696 tcer
924 69 363 0 tcer
364 727 924 696 tcer
364 297 924 167 tcer
363 13 923 0 tcer
363 69 923 56 tcer
923 69 362 0 tcer
924 297 363 696 tcer
363 727 923 696 tcer
363 297 923 167 tcer
362 13 922 0 tcer
362 69 922 56 tcer
922 69 361 0 tcer
361 13 921 0 tcer
361 69 921 56 tcer
921 69 69 0 tcer
923 297 362 696 tcer
362 727 922 696 tcer
362 297 922 167 tcer
922 297 361 696 tcer
361 727 921 696 tcer
361 297 921 167 tcer
921 297 69 696 tcer
69 297 56 0 tcer
56 13 13 0 tcer
56 921 13 56 tcer
56 922 13 361 tcer
56 923 13 362 tcer
56 924 13 363 tcer
56 925 13 364 tcer
56 926 13 365 tcer
56 727 13 366 tcer
56 297 13 167 tcer
13 297 0 0 tcer
>> tnocffidbuspvm <<
143 905 592 382 tcer
>> tnocffidbusnvm <<
1611 56 7211 13 tcer
1611 361 7211 921 tcer
1611 362 7211 922 tcer
1611 363 7211 923 tcer
1611 364 7211 924 tcer
1611 365 7211 925 tcer
1611 366 7211 926 tcer
1611 167 7211 727 tcer
3601 56 9201 13 tcer
369 56 929 13 tcer
3601 167 9201 727 tcer
369 167 929 727 tcer
368 56 928 13 tcer
367 56 927 13 tcer
366 56 926 13 tcer
365 56 925 13 tcer
364 56 924 13 tcer
368 167 928 727 tcer
367 167 927 727 tcer
366 167 926 727 tcer
365 167 925 727 tcer
364 167 924 727 tcer
363 56 923 13 tcer
363 167 923 727 tcer
362 56 922 13 tcer
361 56 921 13 tcer
362 167 922 727 tcer
361 167 921 727 tcer
56 56 13 13 tcer
56 361 13 921 tcer
56 362 13 922 tcer
56 363 13 923 tcer
56 364 13 924 tcer
56 365 13 925 tcer
56 366 13 926 tcer
56 167 13 727 tcer
>> ylop <<
129 644 119 643 tcer
119 973 778 643 tcer
119 644 778 314 tcer
778 644 938 643 tcer
934 644 314 643 tcer
>> tnocylop <<
119 314 778 973 tcer
>> ilacol <<
2911 69 1611 0 tcer
2911 297 1611 696 tcer
1611 13 7211 0 tcer
1611 921 7211 56 tcer
1611 922 7211 361 tcer
1611 923 7211 362 tcer
1611 924 7211 363 tcer
1611 925 7211 364 tcer
1611 926 7211 365 tcer
1611 727 7211 366 tcer
1611 297 7211 167 tcer
7211 69 6901 0 tcer
7211 297 6901 696 tcer
6901 56 3601 13 tcer
9201 56 369 13 tcer
929 56 368 13 tcer
6901 167 3601 727 tcer
9201 167 369 727 tcer
119 973 778 653 tcer
119 634 778 314 tcer
929 167 368 727 tcer
928 56 367 13 tcer
927 56 366 13 tcer
926 56 365 13 tcer
925 56 364 13 tcer
938 533 328 103 tcer
554 533 934 103 tcer
938 194 328 754 tcer
554 194 934 754 tcer
928 167 367 727 tcer
927 167 366 727 tcer
926 167 365 727 tcer
925 167 364 727 tcer
924 56 363 13 tcer
924 167 363 727 tcer
923 56 362 13 tcer
753 335 143 952 tcer
143 382 592 952 tcer
143 335 592 905 tcer
592 335 972 952 tcer
922 56 361 13 tcer
921 56 69 13 tcer
923 167 362 727 tcer
922 167 361 727 tcer
921 167 69 727 tcer
69 69 56 0 tcer
69 297 56 696 tcer
56 13 13 0 tcer
56 921 13 56 tcer
56 922 13 361 tcer
56 923 13 362 tcer
56 924 13 363 tcer
56 925 13 364 tcer
56 926 13 365 tcer
56 727 13 366 tcer
56 297 13 167 tcer
13 69 0 0 tcer
13 297 0 696 tcer
>> ilaiv <<
1611 56 7211 13 tcer
1611 361 7211 921 tcer
1611 362 7211 922 tcer
1611 363 7211 923 tcer
1611 364 7211 924 tcer
1611 365 7211 925 tcer
1611 366 7211 926 tcer
1611 167 7211 727 tcer
3601 56 9201 13 tcer
369 56 929 13 tcer
3601 167 9201 727 tcer
369 167 929 727 tcer
119 314 778 973 tcer
368 56 928 13 tcer
367 56 927 13 tcer
366 56 926 13 tcer
365 56 925 13 tcer
364 56 924 13 tcer
328 533 554 103 tcer
328 194 554 754 tcer
368 167 928 727 tcer
367 167 927 727 tcer
366 167 926 727 tcer
365 167 925 727 tcer
363 56 923 13 tcer
364 167 924 727 tcer
143 905 592 382 tcer
363 167 923 727 tcer
362 56 922 13 tcer
361 56 921 13 tcer
362 167 922 727 tcer
361 167 921 727 tcer
56 56 13 13 tcer
56 361 13 921 tcer
56 362 13 922 tcer
56 363 13 923 tcer
56 364 13 924 tcer
56 365 13 925 tcer
56 366 13 926 tcer
56 167 13 727 tcer
>> 1latem <<
2911 69 3711 0 tcer
2911 297 3711 696 tcer
3711 297 1611 0 tcer
1611 13 7211 0 tcer
1611 921 7211 56 tcer
1611 922 7211 361 tcer
1611 923 7211 362 tcer
1611 924 7211 363 tcer
1611 925 7211 364 tcer
1611 926 7211 365 tcer
1611 727 7211 366 tcer
1611 297 7211 167 tcer
7211 297 5111 0 tcer
5111 69 6901 0 tcer
5111 297 6901 696 tcer
6901 77 3601 91 tcer
3601 13 9201 91 tcer
3601 77 9201 56 tcer
9201 77 369 91 tcer
369 13 929 91 tcer
369 77 929 56 tcer
929 77 368 91 tcer
6901 377 3601 517 tcer
3601 727 9201 517 tcer
3601 377 9201 167 tcer
9201 377 369 517 tcer
369 727 929 517 tcer
369 377 929 167 tcer
719 634 119 653 tcer
119 973 778 653 tcer
119 634 778 314 tcer
778 634 178 653 tcer
368 13 928 91 tcer
368 77 928 56 tcer
929 377 368 517 tcer
928 77 367 91 tcer
367 13 927 91 tcer
367 77 927 56 tcer
927 77 366 91 tcer
366 13 926 91 tcer
366 77 926 56 tcer
926 77 365 91 tcer
365 13 925 91 tcer
365 77 925 56 tcer
925 77 364 91 tcer
364 13 924 91 tcer
364 77 924 56 tcer
938 443 328 292 tcer
328 103 554 292 tcer
328 443 554 533 tcer
554 443 934 292 tcer
938 005 328 844 tcer
328 754 554 844 tcer
328 005 554 194 tcer
554 005 934 844 tcer
368 727 928 517 tcer
368 377 928 167 tcer
928 377 367 517 tcer
367 727 927 517 tcer
367 377 927 167 tcer
927 377 366 517 tcer
366 727 926 517 tcer
366 377 926 167 tcer
926 377 365 517 tcer
365 727 925 517 tcer
365 377 925 167 tcer
925 377 364 517 tcer
924 77 363 91 tcer
363 13 923 91 tcer
363 77 923 56 tcer
364 727 924 517 tcer
364 377 924 167 tcer
924 377 363 517 tcer
923 77 362 91 tcer
353 335 143 952 tcer
143 382 592 952 tcer
143 335 592 905 tcer
592 335 382 952 tcer
363 727 923 517 tcer
363 377 923 167 tcer
362 13 922 91 tcer
362 77 922 56 tcer
922 77 361 91 tcer
361 13 921 91 tcer
361 77 921 56 tcer
921 77 69 91 tcer
923 377 362 517 tcer
362 727 922 517 tcer
362 377 922 167 tcer
922 377 361 517 tcer
361 727 921 517 tcer
361 377 921 167 tcer
921 377 69 517 tcer
69 69 77 0 tcer
69 297 77 696 tcer
77 297 56 0 tcer
56 13 13 0 tcer
56 921 13 56 tcer
56 922 13 361 tcer
56 923 13 362 tcer
56 924 13 363 tcer
56 925 13 364 tcer
56 926 13 365 tcer
56 727 13 366 tcer
56 297 13 167 tcer
13 297 91 0 tcer
91 69 0 0 tcer
91 297 0 696 tcer
>> dne <<
