magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797784864
<< checkpaint >>
rect -2048 -2044 7424 2834
<< nwell >>
rect -48 650 5424 834
rect -48 350 1573 650
rect 2369 350 4037 650
<< nmos >>
rect 100 164 200 190
rect 318 96 344 246
rect 420 96 446 246
rect 522 96 548 246
rect 624 96 650 246
rect 828 96 854 246
rect 930 96 956 246
rect 1032 96 1058 246
rect 1134 96 1160 246
rect 1278 164 1378 190
rect 1703 96 1729 496
rect 1805 96 1831 496
rect 1907 96 1933 496
rect 2009 96 2035 496
rect 2111 96 2137 496
rect 2213 96 2239 496
rect 2564 164 2664 190
rect 2782 96 2808 246
rect 2884 96 2910 246
rect 2986 96 3012 246
rect 3088 96 3114 246
rect 3292 96 3318 246
rect 3394 96 3420 246
rect 3496 96 3522 246
rect 3598 96 3624 246
rect 3742 164 3842 190
rect 4170 96 4370 496
rect 4446 96 4646 496
rect 4722 96 4922 496
rect 4998 96 5198 496
<< pmos >>
rect 94 460 134 660
rect 210 460 250 660
rect 471 566 671 592
rect 807 566 1007 592
rect 1228 460 1268 660
rect 1344 460 1384 660
rect 2558 460 2598 660
rect 2674 460 2714 660
rect 2935 566 3135 592
rect 3271 566 3471 592
rect 3692 460 3732 660
rect 3808 460 3848 660
<< ndiff >>
rect 1635 482 1703 496
rect 100 244 200 258
rect 100 212 114 244
rect 186 212 200 244
rect 100 190 200 212
rect 250 232 318 246
rect 100 142 200 164
rect 100 110 114 142
rect 186 110 200 142
rect 100 96 200 110
rect 250 110 264 232
rect 296 110 318 232
rect 250 96 318 110
rect 344 232 420 246
rect 344 156 366 232
rect 398 156 420 232
rect 344 96 420 156
rect 446 232 522 246
rect 446 110 468 232
rect 500 110 522 232
rect 446 96 522 110
rect 548 232 624 246
rect 548 156 570 232
rect 602 156 624 232
rect 548 96 624 156
rect 650 232 718 246
rect 650 110 672 232
rect 704 110 718 232
rect 650 96 718 110
rect 760 232 828 246
rect 760 110 774 232
rect 806 110 828 232
rect 760 96 828 110
rect 854 232 930 246
rect 854 156 876 232
rect 908 156 930 232
rect 854 96 930 156
rect 956 232 1032 246
rect 956 110 978 232
rect 1010 110 1032 232
rect 956 96 1032 110
rect 1058 232 1134 246
rect 1058 156 1080 232
rect 1112 156 1134 232
rect 1058 96 1134 156
rect 1160 232 1228 246
rect 1160 110 1182 232
rect 1214 110 1228 232
rect 1278 244 1378 258
rect 1278 212 1292 244
rect 1364 212 1378 244
rect 1278 190 1378 212
rect 1160 96 1228 110
rect 1278 142 1378 164
rect 1278 110 1292 142
rect 1364 110 1378 142
rect 1278 96 1378 110
rect 1635 110 1649 482
rect 1681 110 1703 482
rect 1635 96 1703 110
rect 1729 482 1805 496
rect 1729 110 1751 482
rect 1783 110 1805 482
rect 1729 96 1805 110
rect 1831 482 1907 496
rect 1831 110 1853 482
rect 1885 110 1907 482
rect 1831 96 1907 110
rect 1933 482 2009 496
rect 1933 110 1955 482
rect 1987 110 2009 482
rect 1933 96 2009 110
rect 2035 482 2111 496
rect 2035 110 2057 482
rect 2089 110 2111 482
rect 2035 96 2111 110
rect 2137 482 2213 496
rect 2137 110 2159 482
rect 2191 110 2213 482
rect 2137 96 2213 110
rect 2239 482 2307 496
rect 2239 110 2261 482
rect 2293 110 2307 482
rect 4102 482 4170 496
rect 2564 244 2664 258
rect 2564 212 2578 244
rect 2650 212 2664 244
rect 2564 190 2664 212
rect 2714 232 2782 246
rect 2239 96 2307 110
rect 2564 142 2664 164
rect 2564 110 2578 142
rect 2650 110 2664 142
rect 2564 96 2664 110
rect 2714 110 2728 232
rect 2760 110 2782 232
rect 2714 96 2782 110
rect 2808 232 2884 246
rect 2808 156 2830 232
rect 2862 156 2884 232
rect 2808 96 2884 156
rect 2910 232 2986 246
rect 2910 110 2932 232
rect 2964 110 2986 232
rect 2910 96 2986 110
rect 3012 232 3088 246
rect 3012 156 3034 232
rect 3066 156 3088 232
rect 3012 96 3088 156
rect 3114 232 3182 246
rect 3114 110 3136 232
rect 3168 110 3182 232
rect 3114 96 3182 110
rect 3224 232 3292 246
rect 3224 110 3238 232
rect 3270 110 3292 232
rect 3224 96 3292 110
rect 3318 232 3394 246
rect 3318 156 3340 232
rect 3372 156 3394 232
rect 3318 96 3394 156
rect 3420 232 3496 246
rect 3420 110 3442 232
rect 3474 110 3496 232
rect 3420 96 3496 110
rect 3522 232 3598 246
rect 3522 156 3544 232
rect 3576 156 3598 232
rect 3522 96 3598 156
rect 3624 232 3692 246
rect 3624 110 3646 232
rect 3678 110 3692 232
rect 3742 244 3842 258
rect 3742 212 3756 244
rect 3828 212 3842 244
rect 3742 190 3842 212
rect 3624 96 3692 110
rect 3742 142 3842 164
rect 3742 110 3756 142
rect 3828 110 3842 142
rect 3742 96 3842 110
rect 4102 110 4116 482
rect 4148 110 4170 482
rect 4102 96 4170 110
rect 4370 482 4446 496
rect 4370 110 4392 482
rect 4424 110 4446 482
rect 4370 96 4446 110
rect 4646 482 4722 496
rect 4646 110 4668 482
rect 4700 110 4722 482
rect 4646 96 4722 110
rect 4922 482 4998 496
rect 4922 110 4944 482
rect 4976 110 4998 482
rect 4922 96 4998 110
rect 5198 482 5266 496
rect 5198 110 5220 482
rect 5252 110 5266 482
rect 5198 96 5266 110
<< pdiff >>
rect 26 660 62 684
rect 1416 660 1452 684
rect 26 646 94 660
rect 26 474 40 646
rect 72 474 94 646
rect 26 460 94 474
rect 134 646 210 660
rect 134 474 156 646
rect 188 474 210 646
rect 134 460 210 474
rect 250 646 318 660
rect 250 474 272 646
rect 304 474 318 646
rect 471 646 671 660
rect 471 614 485 646
rect 657 614 671 646
rect 471 592 671 614
rect 807 646 1007 660
rect 807 614 821 646
rect 993 614 1007 646
rect 471 544 671 566
rect 807 592 1007 614
rect 1160 646 1228 660
rect 471 512 485 544
rect 657 512 671 544
rect 471 498 671 512
rect 807 544 1007 566
rect 807 512 821 544
rect 993 512 1007 544
rect 807 498 1007 512
rect 250 460 318 474
rect 1160 474 1174 646
rect 1206 474 1228 646
rect 1160 460 1228 474
rect 1268 646 1344 660
rect 1268 474 1290 646
rect 1322 474 1344 646
rect 1268 460 1344 474
rect 1384 646 1452 660
rect 1384 474 1406 646
rect 1438 474 1452 646
rect 2490 660 2526 684
rect 3880 660 3916 684
rect 2490 646 2558 660
rect 1384 460 1452 474
rect 26 436 62 460
rect 1416 436 1452 460
rect 2490 474 2504 646
rect 2536 474 2558 646
rect 2490 460 2558 474
rect 2598 646 2674 660
rect 2598 474 2620 646
rect 2652 474 2674 646
rect 2598 460 2674 474
rect 2714 646 2782 660
rect 2714 474 2736 646
rect 2768 474 2782 646
rect 2935 646 3135 660
rect 2935 614 2949 646
rect 3121 614 3135 646
rect 2935 592 3135 614
rect 3271 646 3471 660
rect 3271 614 3285 646
rect 3457 614 3471 646
rect 2935 544 3135 566
rect 3271 592 3471 614
rect 3624 646 3692 660
rect 2935 512 2949 544
rect 3121 512 3135 544
rect 2935 498 3135 512
rect 3271 544 3471 566
rect 3271 512 3285 544
rect 3457 512 3471 544
rect 3271 498 3471 512
rect 2714 460 2782 474
rect 3624 474 3638 646
rect 3670 474 3692 646
rect 3624 460 3692 474
rect 3732 646 3808 660
rect 3732 474 3754 646
rect 3786 474 3808 646
rect 3732 460 3808 474
rect 3848 646 3916 660
rect 3848 474 3870 646
rect 3902 474 3916 646
rect 3848 460 3916 474
rect 2490 436 2526 460
rect 3880 436 3916 460
<< ndiffc >>
rect 114 212 186 244
rect 114 110 186 142
rect 264 110 296 232
rect 366 156 398 232
rect 468 110 500 232
rect 570 156 602 232
rect 672 110 704 232
rect 774 110 806 232
rect 876 156 908 232
rect 978 110 1010 232
rect 1080 156 1112 232
rect 1182 110 1214 232
rect 1292 212 1364 244
rect 1292 110 1364 142
rect 1649 110 1681 482
rect 1751 110 1783 482
rect 1853 110 1885 482
rect 1955 110 1987 482
rect 2057 110 2089 482
rect 2159 110 2191 482
rect 2261 110 2293 482
rect 2578 212 2650 244
rect 2578 110 2650 142
rect 2728 110 2760 232
rect 2830 156 2862 232
rect 2932 110 2964 232
rect 3034 156 3066 232
rect 3136 110 3168 232
rect 3238 110 3270 232
rect 3340 156 3372 232
rect 3442 110 3474 232
rect 3544 156 3576 232
rect 3646 110 3678 232
rect 3756 212 3828 244
rect 3756 110 3828 142
rect 4116 110 4148 482
rect 4392 110 4424 482
rect 4668 110 4700 482
rect 4944 110 4976 482
rect 5220 110 5252 482
<< pdiffc >>
rect 40 474 72 646
rect 156 474 188 646
rect 272 474 304 646
rect 485 614 657 646
rect 821 614 993 646
rect 485 512 657 544
rect 821 512 993 544
rect 1174 474 1206 646
rect 1290 474 1322 646
rect 1406 474 1438 646
rect 2504 474 2536 646
rect 2620 474 2652 646
rect 2736 474 2768 646
rect 2949 614 3121 646
rect 3285 614 3457 646
rect 2949 512 3121 544
rect 3285 512 3457 544
rect 3638 474 3670 646
rect 3754 474 3786 646
rect 3870 474 3902 646
<< psubdiff >>
rect 0 16 5376 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5376 16
rect 0 -30 5376 -16
<< nsubdiff >>
rect 0 772 5376 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5376 772
rect 0 726 5376 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
rect 5216 -16 5248 16
rect 5312 -16 5344 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
rect 4160 740 4192 772
rect 4256 740 4288 772
rect 4352 740 4384 772
rect 4448 740 4480 772
rect 4544 740 4576 772
rect 4640 740 4672 772
rect 4736 740 4768 772
rect 4832 740 4864 772
rect 4928 740 4960 772
rect 5024 740 5056 772
rect 5120 740 5152 772
rect 5216 740 5248 772
rect 5312 740 5344 772
<< poly >>
rect 94 660 134 696
rect 210 660 250 696
rect 1228 660 1268 696
rect 1344 660 1384 696
rect 709 595 769 609
rect 709 592 723 595
rect 435 566 471 592
rect 671 566 723 592
rect 709 563 723 566
rect 755 592 769 595
rect 755 566 807 592
rect 1007 566 1043 592
rect 755 563 769 566
rect 709 549 769 563
rect 1686 660 1746 674
rect 1686 628 1700 660
rect 1732 628 1746 660
rect 1686 614 1746 628
rect 1890 660 1950 674
rect 1890 628 1904 660
rect 1936 628 1950 660
rect 1890 614 1950 628
rect 2196 660 2256 674
rect 2196 628 2210 660
rect 2242 628 2256 660
rect 2196 614 2256 628
rect 2558 660 2598 696
rect 2674 660 2714 696
rect 3692 660 3732 696
rect 3808 660 3848 696
rect 1703 496 1729 614
rect 1788 576 1848 590
rect 1788 544 1802 576
rect 1834 544 1848 576
rect 1788 530 1848 544
rect 1805 496 1831 530
rect 1907 496 1933 614
rect 1992 576 2052 590
rect 1992 544 2006 576
rect 2038 544 2052 576
rect 1992 530 2052 544
rect 2094 576 2154 590
rect 2094 544 2108 576
rect 2140 544 2154 576
rect 2094 530 2154 544
rect 2009 496 2035 530
rect 2111 496 2137 530
rect 2213 496 2239 614
rect 94 426 134 460
rect 210 426 250 460
rect 94 412 250 426
rect 94 380 156 412
rect 188 380 250 412
rect 94 366 250 380
rect 1228 426 1268 460
rect 1344 426 1384 460
rect 1228 412 1384 426
rect 1228 380 1290 412
rect 1322 380 1384 412
rect 1228 366 1384 380
rect 318 308 718 322
rect 318 276 672 308
rect 704 276 718 308
rect 318 262 718 276
rect 760 308 1160 322
rect 760 276 774 308
rect 806 276 1160 308
rect 760 262 1160 276
rect 318 246 344 262
rect 420 246 446 262
rect 522 246 548 262
rect 624 246 650 262
rect 828 246 854 262
rect 930 246 956 262
rect 1032 246 1058 262
rect 1134 246 1160 262
rect 26 193 86 207
rect 26 161 40 193
rect 72 190 86 193
rect 72 164 100 190
rect 200 164 236 190
rect 72 161 86 164
rect 26 147 86 161
rect 1392 193 1452 207
rect 1392 190 1406 193
rect 1242 164 1278 190
rect 1378 164 1406 190
rect 1392 161 1406 164
rect 1438 161 1452 193
rect 1392 147 1452 161
rect 3173 595 3233 609
rect 3173 592 3187 595
rect 2899 566 2935 592
rect 3135 566 3187 592
rect 3173 563 3187 566
rect 3219 592 3233 595
rect 3219 566 3271 592
rect 3471 566 3507 592
rect 3219 563 3233 566
rect 3173 549 3233 563
rect 4240 576 4300 590
rect 4240 560 4254 576
rect 4170 544 4254 560
rect 4286 560 4300 576
rect 4516 576 4576 590
rect 4516 560 4530 576
rect 4286 544 4370 560
rect 4170 496 4370 544
rect 4446 544 4530 560
rect 4562 560 4576 576
rect 4792 576 4852 590
rect 4792 560 4806 576
rect 4562 544 4646 560
rect 4446 496 4646 544
rect 4722 544 4806 560
rect 4838 560 4852 576
rect 5068 576 5128 590
rect 5068 560 5082 576
rect 4838 544 4922 560
rect 4722 496 4922 544
rect 4998 544 5082 560
rect 5114 560 5128 576
rect 5114 544 5198 560
rect 4998 496 5198 544
rect 2558 426 2598 460
rect 2674 426 2714 460
rect 2558 412 2714 426
rect 2558 380 2620 412
rect 2652 380 2714 412
rect 2558 366 2714 380
rect 3692 426 3732 460
rect 3808 426 3848 460
rect 3692 412 3848 426
rect 3692 380 3754 412
rect 3786 380 3848 412
rect 3692 366 3848 380
rect 2782 308 3182 322
rect 2782 276 3136 308
rect 3168 276 3182 308
rect 2782 262 3182 276
rect 3224 308 3624 322
rect 3224 276 3238 308
rect 3270 276 3624 308
rect 3224 262 3624 276
rect 2782 246 2808 262
rect 2884 246 2910 262
rect 2986 246 3012 262
rect 3088 246 3114 262
rect 3292 246 3318 262
rect 3394 246 3420 262
rect 3496 246 3522 262
rect 3598 246 3624 262
rect 2490 193 2550 207
rect 2490 161 2504 193
rect 2536 190 2550 193
rect 2536 164 2564 190
rect 2664 164 2700 190
rect 2536 161 2550 164
rect 2490 147 2550 161
rect 3856 193 3916 207
rect 3856 190 3870 193
rect 3706 164 3742 190
rect 3842 164 3870 190
rect 3856 161 3870 164
rect 3902 161 3916 193
rect 3856 147 3916 161
rect 318 60 344 96
rect 420 60 446 96
rect 522 60 548 96
rect 624 60 650 96
rect 828 60 854 96
rect 930 60 956 96
rect 1032 60 1058 96
rect 1134 60 1160 96
rect 1703 60 1729 96
rect 1805 60 1831 96
rect 1907 60 1933 96
rect 2009 60 2035 96
rect 2111 60 2137 96
rect 2213 60 2239 96
rect 2782 60 2808 96
rect 2884 60 2910 96
rect 2986 60 3012 96
rect 3088 60 3114 96
rect 3292 60 3318 96
rect 3394 60 3420 96
rect 3496 60 3522 96
rect 3598 60 3624 96
rect 4170 60 4370 96
rect 4446 60 4646 96
rect 4722 60 4922 96
rect 4998 60 5198 96
<< polycont >>
rect 723 563 755 595
rect 1700 628 1732 660
rect 1904 628 1936 660
rect 2210 628 2242 660
rect 1802 544 1834 576
rect 2006 544 2038 576
rect 2108 544 2140 576
rect 156 380 188 412
rect 1290 380 1322 412
rect 672 276 704 308
rect 774 276 806 308
rect 40 161 72 193
rect 1406 161 1438 193
rect 3187 563 3219 595
rect 4254 544 4286 576
rect 4530 544 4562 576
rect 4806 544 4838 576
rect 5082 544 5114 576
rect 2620 380 2652 412
rect 3754 380 3786 412
rect 3136 276 3168 308
rect 3238 276 3270 308
rect 2504 161 2536 193
rect 3870 161 3902 193
<< metal1 >>
rect 0 772 5376 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5376 772
rect 0 712 5376 740
rect 40 646 72 712
rect 40 193 72 474
rect 156 646 188 656
rect 156 412 188 474
rect 272 646 304 712
rect 475 646 667 712
rect 475 614 485 646
rect 657 614 667 646
rect 723 595 755 676
rect 811 646 1003 712
rect 811 614 821 646
rect 993 614 1003 646
rect 1174 646 1206 712
rect 710 580 723 581
rect 755 580 768 581
rect 475 512 485 544
rect 657 512 667 544
rect 710 540 719 580
rect 759 540 768 580
rect 710 539 768 540
rect 811 512 821 544
rect 993 512 1003 544
rect 272 464 304 474
rect 570 412 602 512
rect 146 380 156 412
rect 188 397 602 412
rect 876 412 908 512
rect 1174 464 1206 474
rect 1290 646 1322 656
rect 1290 412 1322 474
rect 1406 646 1438 712
rect 1474 664 1532 665
rect 1474 624 1483 664
rect 1523 624 1532 664
rect 1474 623 1532 624
rect 1686 664 1746 675
rect 1686 624 1696 664
rect 1736 624 1746 664
rect 188 396 615 397
rect 188 380 566 396
rect 156 244 188 380
rect 186 212 188 244
rect 366 232 398 380
rect 557 356 566 380
rect 606 356 615 396
rect 557 355 615 356
rect 570 232 602 355
rect 659 312 717 397
rect 659 272 668 312
rect 708 272 717 312
rect 659 271 717 272
rect 761 396 819 397
rect 761 356 770 396
rect 810 356 819 396
rect 761 308 819 356
rect 876 380 1290 412
rect 1322 380 1332 412
rect 876 313 908 380
rect 761 276 774 308
rect 806 276 819 308
rect 761 271 819 276
rect 863 312 921 313
rect 863 272 872 312
rect 912 272 921 312
rect 863 271 921 272
rect 876 232 908 271
rect 1080 232 1112 380
rect 1290 244 1322 380
rect 40 151 72 161
rect 186 110 264 120
rect 296 110 468 120
rect 500 110 672 120
rect 114 88 704 110
rect 806 110 978 120
rect 1010 110 1182 120
rect 1290 212 1292 244
rect 1406 193 1438 474
rect 1487 397 1519 623
rect 1686 613 1746 624
rect 1890 664 1950 675
rect 1890 624 1900 664
rect 1940 624 1950 664
rect 1890 613 1950 624
rect 2196 664 2256 675
rect 2196 624 2206 664
rect 2246 624 2256 664
rect 2196 613 2256 624
rect 2410 664 2468 665
rect 2410 624 2419 664
rect 2459 624 2468 664
rect 2410 623 2468 624
rect 2504 646 2536 712
rect 1555 580 1613 581
rect 1555 540 1564 580
rect 1604 540 1613 580
rect 1555 539 1613 540
rect 1788 580 1848 591
rect 1788 540 1798 580
rect 1838 540 1848 580
rect 1474 396 1532 397
rect 1474 356 1483 396
rect 1523 356 1532 396
rect 1474 355 1532 356
rect 1568 313 1600 539
rect 1788 529 1848 540
rect 1992 580 2052 591
rect 1992 540 2002 580
rect 2042 540 2052 580
rect 1992 529 2052 540
rect 2094 580 2154 591
rect 2094 540 2104 580
rect 2144 540 2154 580
rect 2094 529 2154 540
rect 2329 580 2387 581
rect 2329 540 2338 580
rect 2378 540 2387 580
rect 2329 539 2387 540
rect 1649 482 1681 492
rect 1555 312 1613 313
rect 1555 272 1564 312
rect 1604 272 1613 312
rect 1555 271 1613 272
rect 1406 151 1438 161
rect 1636 144 1649 145
rect 1751 482 1783 492
rect 1738 312 1751 313
rect 1853 482 1885 492
rect 1955 489 1987 492
rect 1783 312 1796 313
rect 1738 272 1747 312
rect 1787 272 1796 312
rect 1738 271 1751 272
rect 1681 144 1694 145
rect 1214 110 1292 120
rect 774 88 1364 110
rect 1636 104 1645 144
rect 1685 104 1694 144
rect 1636 103 1694 104
rect 1783 271 1796 272
rect 1840 228 1853 229
rect 1942 488 2000 489
rect 1942 448 1951 488
rect 1991 448 2000 488
rect 1942 447 1955 448
rect 1885 228 1898 229
rect 1840 188 1849 228
rect 1889 188 1898 228
rect 1840 187 1853 188
rect 1649 100 1681 103
rect 1751 100 1783 110
rect 1885 187 1898 188
rect 1853 100 1885 110
rect 1987 447 2000 448
rect 2057 482 2089 492
rect 1955 100 1987 110
rect 2044 144 2057 145
rect 2159 482 2191 492
rect 2089 144 2102 145
rect 2044 104 2053 144
rect 2093 104 2102 144
rect 2044 103 2102 104
rect 2146 144 2159 145
rect 2261 482 2293 492
rect 2248 228 2261 229
rect 2342 313 2374 539
rect 2423 397 2455 623
rect 2410 396 2468 397
rect 2410 356 2419 396
rect 2459 356 2468 396
rect 2410 355 2468 356
rect 2329 312 2387 313
rect 2329 272 2338 312
rect 2378 272 2387 312
rect 2329 271 2387 272
rect 2293 228 2306 229
rect 2248 188 2257 228
rect 2297 188 2306 228
rect 2248 187 2261 188
rect 2191 144 2204 145
rect 2146 104 2155 144
rect 2195 104 2204 144
rect 2146 103 2204 104
rect 2293 187 2306 188
rect 2504 193 2536 474
rect 2620 646 2652 656
rect 2620 412 2652 474
rect 2736 646 2768 712
rect 2939 646 3131 712
rect 2939 614 2949 646
rect 3121 614 3131 646
rect 3187 595 3219 676
rect 3275 646 3467 712
rect 3275 614 3285 646
rect 3457 614 3467 646
rect 3638 646 3670 712
rect 3174 580 3187 581
rect 3219 580 3232 581
rect 2939 512 2949 544
rect 3121 512 3131 544
rect 3174 540 3183 580
rect 3223 540 3232 580
rect 3174 539 3232 540
rect 3275 512 3285 544
rect 3457 512 3467 544
rect 2736 464 2768 474
rect 3034 412 3066 512
rect 2610 380 2620 412
rect 2652 380 3066 412
rect 3340 412 3372 512
rect 3638 464 3670 474
rect 3754 646 3786 656
rect 3754 412 3786 474
rect 3870 646 3902 712
rect 4240 576 5128 591
rect 4240 544 4254 576
rect 4286 544 4530 576
rect 4562 544 4806 576
rect 4838 544 5082 576
rect 5114 544 5128 576
rect 4240 529 5128 544
rect 3340 397 3754 412
rect 2620 244 2652 380
rect 2650 212 2652 244
rect 2830 232 2862 380
rect 3034 313 3066 380
rect 3123 396 3181 397
rect 3123 356 3132 396
rect 3172 356 3181 396
rect 3021 312 3079 313
rect 3021 272 3030 312
rect 3070 272 3079 312
rect 3021 271 3079 272
rect 3123 308 3181 356
rect 3123 276 3136 308
rect 3168 276 3181 308
rect 3123 271 3181 276
rect 3225 312 3283 397
rect 3327 396 3754 397
rect 3327 356 3336 396
rect 3376 380 3754 396
rect 3786 380 3796 412
rect 3376 356 3385 380
rect 3327 355 3385 356
rect 3225 272 3234 312
rect 3274 272 3283 312
rect 3225 271 3283 272
rect 3034 232 3066 271
rect 3340 232 3372 355
rect 3544 232 3576 380
rect 3754 244 3786 380
rect 2504 151 2536 161
rect 2057 100 2089 103
rect 2159 100 2191 103
rect 2261 100 2293 110
rect 2650 110 2728 120
rect 2760 110 2932 120
rect 2964 110 3136 120
rect 2578 88 3168 110
rect 3270 110 3442 120
rect 3474 110 3646 120
rect 3754 212 3756 244
rect 3870 193 3902 474
rect 3870 151 3902 161
rect 4116 482 4148 492
rect 4103 144 4116 145
rect 4392 482 4424 492
rect 4148 144 4161 145
rect 3678 110 3756 120
rect 3238 88 3828 110
rect 4103 104 4112 144
rect 4152 104 4161 144
rect 4103 103 4161 104
rect 4668 482 4700 492
rect 4116 100 4148 103
rect 4392 44 4424 110
rect 4655 144 4668 145
rect 4944 482 4976 492
rect 4700 144 4713 145
rect 4655 104 4664 144
rect 4704 104 4713 144
rect 4655 103 4713 104
rect 5220 482 5252 492
rect 4668 100 4700 103
rect 4944 44 4976 110
rect 5207 144 5220 145
rect 5252 144 5265 145
rect 5207 104 5216 144
rect 5256 104 5265 144
rect 5207 103 5265 104
rect 5220 100 5252 103
rect 0 16 5376 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5376 16
rect 0 -44 5376 -16
<< via1 >>
rect 719 563 723 580
rect 723 563 755 580
rect 755 563 759 580
rect 719 540 759 563
rect 1483 624 1523 664
rect 1696 660 1736 664
rect 1696 628 1700 660
rect 1700 628 1732 660
rect 1732 628 1736 660
rect 1696 624 1736 628
rect 566 356 606 396
rect 668 308 708 312
rect 668 276 672 308
rect 672 276 704 308
rect 704 276 708 308
rect 668 272 708 276
rect 770 356 810 396
rect 872 272 912 312
rect 1900 660 1940 664
rect 1900 628 1904 660
rect 1904 628 1936 660
rect 1936 628 1940 660
rect 1900 624 1940 628
rect 2206 660 2246 664
rect 2206 628 2210 660
rect 2210 628 2242 660
rect 2242 628 2246 660
rect 2206 624 2246 628
rect 2419 624 2459 664
rect 1564 540 1604 580
rect 1798 576 1838 580
rect 1798 544 1802 576
rect 1802 544 1834 576
rect 1834 544 1838 576
rect 1798 540 1838 544
rect 1483 356 1523 396
rect 2002 576 2042 580
rect 2002 544 2006 576
rect 2006 544 2038 576
rect 2038 544 2042 576
rect 2002 540 2042 544
rect 2104 576 2144 580
rect 2104 544 2108 576
rect 2108 544 2140 576
rect 2140 544 2144 576
rect 2104 540 2144 544
rect 2338 540 2378 580
rect 1564 272 1604 312
rect 1747 272 1751 312
rect 1751 272 1783 312
rect 1783 272 1787 312
rect 1645 110 1649 144
rect 1649 110 1681 144
rect 1681 110 1685 144
rect 1645 104 1685 110
rect 1951 482 1991 488
rect 1951 448 1955 482
rect 1955 448 1987 482
rect 1987 448 1991 482
rect 1849 188 1853 228
rect 1853 188 1885 228
rect 1885 188 1889 228
rect 2053 110 2057 144
rect 2057 110 2089 144
rect 2089 110 2093 144
rect 2053 104 2093 110
rect 2419 356 2459 396
rect 2338 272 2378 312
rect 2257 188 2261 228
rect 2261 188 2293 228
rect 2293 188 2297 228
rect 2155 110 2159 144
rect 2159 110 2191 144
rect 2191 110 2195 144
rect 2155 104 2195 110
rect 3183 563 3187 580
rect 3187 563 3219 580
rect 3219 563 3223 580
rect 3183 540 3223 563
rect 3132 356 3172 396
rect 3030 272 3070 312
rect 3336 356 3376 396
rect 3234 308 3274 312
rect 3234 276 3238 308
rect 3238 276 3270 308
rect 3270 276 3274 308
rect 3234 272 3274 276
rect 4112 110 4116 144
rect 4116 110 4148 144
rect 4148 110 4152 144
rect 4112 104 4152 110
rect 4664 110 4668 144
rect 4668 110 4700 144
rect 4700 110 4704 144
rect 4664 104 4704 110
rect 5216 110 5220 144
rect 5220 110 5252 144
rect 5252 110 5256 144
rect 5216 104 5256 110
<< metal2 >>
rect 710 623 1412 665
rect 1474 664 1949 665
rect 1474 624 1483 664
rect 1523 624 1696 664
rect 1736 624 1900 664
rect 1940 624 1949 664
rect 1474 623 1949 624
rect 2197 664 2468 665
rect 2197 624 2206 664
rect 2246 624 2419 664
rect 2459 624 2468 664
rect 2197 623 2468 624
rect 2530 623 3232 665
rect 719 581 759 623
rect 710 580 768 581
rect 710 540 719 580
rect 759 540 768 580
rect 710 539 768 540
rect 1363 489 1403 623
rect 1555 580 2051 581
rect 1555 540 1564 580
rect 1604 540 1798 580
rect 1838 540 2002 580
rect 2042 540 2051 580
rect 1555 539 2051 540
rect 2095 580 2387 581
rect 2095 540 2104 580
rect 2144 540 2338 580
rect 2378 540 2387 580
rect 2095 539 2387 540
rect 1354 447 1713 489
rect 1921 488 2021 497
rect 2539 489 2579 623
rect 3183 581 3223 623
rect 3174 580 3232 581
rect 3174 540 3183 580
rect 3223 540 3232 580
rect 3174 539 3232 540
rect 1921 448 1951 488
rect 1991 448 2021 488
rect 1664 397 1704 447
rect 1921 439 2021 448
rect 2229 447 2588 489
rect 2238 397 2278 447
rect 557 396 1532 397
rect 557 356 566 396
rect 606 356 770 396
rect 810 356 1483 396
rect 1523 356 1532 396
rect 557 355 1532 356
rect 1655 355 2287 397
rect 2410 396 3385 397
rect 2410 356 2419 396
rect 2459 356 3132 396
rect 3172 356 3336 396
rect 3376 356 3385 396
rect 2410 355 3385 356
rect 659 312 1613 313
rect 659 272 668 312
rect 708 272 872 312
rect 912 272 1564 312
rect 1604 272 1613 312
rect 659 271 1613 272
rect 1698 312 1836 313
rect 1698 272 1747 312
rect 1787 272 1836 312
rect 1698 271 1836 272
rect 2329 312 3283 313
rect 2329 272 2338 312
rect 2378 272 3030 312
rect 3070 272 3234 312
rect 3274 272 3283 312
rect 2329 271 3283 272
rect 1636 228 2306 229
rect 1636 188 1849 228
rect 1889 188 2257 228
rect 2297 188 2306 228
rect 1636 187 2306 188
rect 2439 187 3967 229
rect 2448 145 2488 187
rect 3918 145 3958 187
rect 1636 144 2102 145
rect 1636 104 1645 144
rect 1685 104 2053 144
rect 2093 104 2102 144
rect 1636 103 2102 104
rect 2146 144 2497 145
rect 2146 104 2155 144
rect 2195 104 2497 144
rect 2146 103 2497 104
rect 3909 144 5265 145
rect 3909 104 4112 144
rect 4152 104 4664 144
rect 4704 104 5216 144
rect 5256 104 5265 144
rect 3909 103 5265 104
<< labels >>
flabel metal1 0 712 5376 800 0 FreeSans 160 0 0 0 VDD
port 9 nsew power bidirectional abutment
flabel metal1 0 -44 5376 44 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional abutment
flabel metal1 672 88 704 232 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 774 88 806 232 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 3238 88 3270 232 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 3136 88 3168 232 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 1955 100 1987 110 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 1751 100 1783 110 0 FreeSans 160 0 0 0 Y_N
port 6 nsew signal output
flabel metal1 4240 529 5128 591 0 FreeSans 160 0 0 0 VBN
port 7 nsew signal input
flabel metal1 723 596 755 676 0 FreeSans 160 0 0 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 5376 756
string generated_by mag/fothar_mcml_xor2_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
