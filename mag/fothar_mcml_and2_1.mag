magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797784864
<< checkpaint >>
rect -2095 -2044 7328 2834
<< nwell >>
rect -48 650 5328 834
rect -48 350 1573 650
rect 2267 350 3935 650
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
rect 2462 164 2562 190
rect 2680 96 2706 246
rect 2782 96 2808 246
rect 2884 96 2910 246
rect 2986 96 3012 246
rect 3190 96 3216 246
rect 3292 96 3318 246
rect 3394 96 3420 246
rect 3496 96 3522 246
rect 3640 164 3740 190
rect 4074 96 4274 496
rect 4350 96 4550 496
rect 4626 96 4826 496
rect 4902 96 5102 496
<< pmos >>
rect 94 460 134 660
rect 210 460 250 660
rect 471 566 671 592
rect 807 566 1007 592
rect 1228 460 1268 660
rect 1344 460 1384 660
rect 2456 460 2496 660
rect 2572 460 2612 660
rect 2833 566 3033 592
rect 3169 566 3369 592
rect 3590 460 3630 660
rect 3706 460 3746 660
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
rect 2137 482 2205 496
rect 2137 110 2159 482
rect 2191 110 2205 482
rect 4006 482 4074 496
rect 2462 244 2562 258
rect 2462 212 2476 244
rect 2548 212 2562 244
rect 2462 190 2562 212
rect 2612 232 2680 246
rect 2137 96 2205 110
rect 2462 142 2562 164
rect 2462 110 2476 142
rect 2548 110 2562 142
rect 2462 96 2562 110
rect 2612 110 2626 232
rect 2658 110 2680 232
rect 2612 96 2680 110
rect 2706 232 2782 246
rect 2706 156 2728 232
rect 2760 156 2782 232
rect 2706 96 2782 156
rect 2808 232 2884 246
rect 2808 110 2830 232
rect 2862 110 2884 232
rect 2808 96 2884 110
rect 2910 232 2986 246
rect 2910 156 2932 232
rect 2964 156 2986 232
rect 2910 96 2986 156
rect 3012 232 3080 246
rect 3012 110 3034 232
rect 3066 110 3080 232
rect 3012 96 3080 110
rect 3122 232 3190 246
rect 3122 110 3136 232
rect 3168 110 3190 232
rect 3122 96 3190 110
rect 3216 232 3292 246
rect 3216 156 3238 232
rect 3270 156 3292 232
rect 3216 96 3292 156
rect 3318 232 3394 246
rect 3318 110 3340 232
rect 3372 110 3394 232
rect 3318 96 3394 110
rect 3420 232 3496 246
rect 3420 156 3442 232
rect 3474 156 3496 232
rect 3420 96 3496 156
rect 3522 232 3590 246
rect 3522 110 3544 232
rect 3576 110 3590 232
rect 3640 244 3740 258
rect 3640 212 3654 244
rect 3726 212 3740 244
rect 3640 190 3740 212
rect 3522 96 3590 110
rect 3640 142 3740 164
rect 3640 110 3654 142
rect 3726 110 3740 142
rect 3640 96 3740 110
rect 4006 110 4020 482
rect 4052 110 4074 482
rect 4006 96 4074 110
rect 4274 482 4350 496
rect 4274 110 4296 482
rect 4328 110 4350 482
rect 4274 96 4350 110
rect 4550 482 4626 496
rect 4550 110 4572 482
rect 4604 110 4626 482
rect 4550 96 4626 110
rect 4826 482 4902 496
rect 4826 110 4848 482
rect 4880 110 4902 482
rect 4826 96 4902 110
rect 5102 482 5170 496
rect 5102 110 5124 482
rect 5156 110 5170 482
rect 5102 96 5170 110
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
rect 2388 660 2424 684
rect 3778 660 3814 684
rect 2388 646 2456 660
rect 1384 460 1452 474
rect 26 436 62 460
rect 1416 436 1452 460
rect 2388 474 2402 646
rect 2434 474 2456 646
rect 2388 460 2456 474
rect 2496 646 2572 660
rect 2496 474 2518 646
rect 2550 474 2572 646
rect 2496 460 2572 474
rect 2612 646 2680 660
rect 2612 474 2634 646
rect 2666 474 2680 646
rect 2833 646 3033 660
rect 2833 614 2847 646
rect 3019 614 3033 646
rect 2833 592 3033 614
rect 3169 646 3369 660
rect 3169 614 3183 646
rect 3355 614 3369 646
rect 2833 544 3033 566
rect 3169 592 3369 614
rect 3522 646 3590 660
rect 2833 512 2847 544
rect 3019 512 3033 544
rect 2833 498 3033 512
rect 3169 544 3369 566
rect 3169 512 3183 544
rect 3355 512 3369 544
rect 3169 498 3369 512
rect 2612 460 2680 474
rect 3522 474 3536 646
rect 3568 474 3590 646
rect 3522 460 3590 474
rect 3630 646 3706 660
rect 3630 474 3652 646
rect 3684 474 3706 646
rect 3630 460 3706 474
rect 3746 646 3814 660
rect 3746 474 3768 646
rect 3800 474 3814 646
rect 3746 460 3814 474
rect 2388 436 2424 460
rect 3778 436 3814 460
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
rect 2476 212 2548 244
rect 2476 110 2548 142
rect 2626 110 2658 232
rect 2728 156 2760 232
rect 2830 110 2862 232
rect 2932 156 2964 232
rect 3034 110 3066 232
rect 3136 110 3168 232
rect 3238 156 3270 232
rect 3340 110 3372 232
rect 3442 156 3474 232
rect 3544 110 3576 232
rect 3654 212 3726 244
rect 3654 110 3726 142
rect 4020 110 4052 482
rect 4296 110 4328 482
rect 4572 110 4604 482
rect 4848 110 4880 482
rect 5124 110 5156 482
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
rect 2402 474 2434 646
rect 2518 474 2550 646
rect 2634 474 2666 646
rect 2847 614 3019 646
rect 3183 614 3355 646
rect 2847 512 3019 544
rect 3183 512 3355 544
rect 3536 474 3568 646
rect 3652 474 3684 646
rect 3768 474 3800 646
<< psubdiff >>
rect 0 16 5280 30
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
rect 5248 -16 5280 16
rect 0 -30 5280 -16
<< nsubdiff >>
rect 0 772 5280 786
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
rect 5248 740 5280 772
rect 0 726 5280 740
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
rect 2094 660 2154 674
rect 2094 628 2108 660
rect 2140 628 2154 660
rect 2094 614 2154 628
rect 2456 660 2496 696
rect 2572 660 2612 696
rect 3590 660 3630 696
rect 3706 660 3746 696
rect 1703 496 1729 614
rect 1788 576 1848 590
rect 1788 544 1802 576
rect 1834 544 1848 576
rect 1788 530 1848 544
rect 1890 576 1950 590
rect 1890 544 1904 576
rect 1936 544 1950 576
rect 1890 530 1950 544
rect 1992 576 2052 590
rect 1992 544 2006 576
rect 2038 544 2052 576
rect 1992 530 2052 544
rect 1805 496 1831 530
rect 1907 496 1933 530
rect 2009 496 2035 530
rect 2111 496 2137 614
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
rect 3071 595 3131 609
rect 3071 592 3085 595
rect 2797 566 2833 592
rect 3033 566 3085 592
rect 3071 563 3085 566
rect 3117 592 3131 595
rect 3117 566 3169 592
rect 3369 566 3405 592
rect 3117 563 3131 566
rect 3071 549 3131 563
rect 4144 576 4204 590
rect 4144 560 4158 576
rect 4074 544 4158 560
rect 4190 560 4204 576
rect 4420 576 4480 590
rect 4420 560 4434 576
rect 4190 544 4274 560
rect 4074 496 4274 544
rect 4350 544 4434 560
rect 4466 560 4480 576
rect 4696 576 4756 590
rect 4696 560 4710 576
rect 4466 544 4550 560
rect 4350 496 4550 544
rect 4626 544 4710 560
rect 4742 560 4756 576
rect 4972 576 5032 590
rect 4972 560 4986 576
rect 4742 544 4826 560
rect 4626 496 4826 544
rect 4902 544 4986 560
rect 5018 560 5032 576
rect 5018 544 5102 560
rect 4902 496 5102 544
rect 2456 426 2496 460
rect 2572 426 2612 460
rect 2456 412 2612 426
rect 2456 380 2518 412
rect 2550 380 2612 412
rect 2456 366 2612 380
rect 3590 426 3630 460
rect 3706 426 3746 460
rect 3590 412 3746 426
rect 3590 380 3652 412
rect 3684 380 3746 412
rect 3590 366 3746 380
rect 2680 308 3080 322
rect 2680 276 3034 308
rect 3066 276 3080 308
rect 2680 262 3080 276
rect 3122 308 3522 322
rect 3122 276 3136 308
rect 3168 276 3522 308
rect 3122 262 3522 276
rect 2680 246 2706 262
rect 2782 246 2808 262
rect 2884 246 2910 262
rect 2986 246 3012 262
rect 3190 246 3216 262
rect 3292 246 3318 262
rect 3394 246 3420 262
rect 3496 246 3522 262
rect 2388 193 2448 207
rect 2388 161 2402 193
rect 2434 190 2448 193
rect 2434 164 2462 190
rect 2562 164 2598 190
rect 2434 161 2448 164
rect 2388 147 2448 161
rect 3754 193 3814 207
rect 3754 190 3768 193
rect 3604 164 3640 190
rect 3740 164 3768 190
rect 3754 161 3768 164
rect 3800 161 3814 193
rect 3754 147 3814 161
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
rect 2680 60 2706 96
rect 2782 60 2808 96
rect 2884 60 2910 96
rect 2986 60 3012 96
rect 3190 60 3216 96
rect 3292 60 3318 96
rect 3394 60 3420 96
rect 3496 60 3522 96
rect 4074 60 4274 96
rect 4350 60 4550 96
rect 4626 60 4826 96
rect 4902 60 5102 96
<< polycont >>
rect 723 563 755 595
rect 1700 628 1732 660
rect 2108 628 2140 660
rect 1802 544 1834 576
rect 1904 544 1936 576
rect 2006 544 2038 576
rect 156 380 188 412
rect 1290 380 1322 412
rect 672 276 704 308
rect 774 276 806 308
rect 40 161 72 193
rect 1406 161 1438 193
rect 3085 563 3117 595
rect 4158 544 4190 576
rect 4434 544 4466 576
rect 4710 544 4742 576
rect 4986 544 5018 576
rect 2518 380 2550 412
rect 3652 380 3684 412
rect 3034 276 3066 308
rect 3136 276 3168 308
rect 2402 161 2434 193
rect 3768 161 3800 193
<< metal1 >>
rect 0 772 5280 800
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
rect 5248 740 5280 772
rect 0 712 5280 740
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
rect 1904 591 1936 712
rect 2094 664 2154 675
rect 2094 624 2104 664
rect 2144 624 2154 664
rect 2094 613 2154 624
rect 2308 664 2366 665
rect 2308 624 2317 664
rect 2357 624 2366 664
rect 2308 623 2366 624
rect 2402 646 2434 712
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
rect 1890 576 1950 591
rect 1890 544 1904 576
rect 1936 544 1950 576
rect 1890 529 1950 544
rect 1992 580 2052 591
rect 1992 540 2002 580
rect 2042 540 2052 580
rect 1992 529 2052 540
rect 2227 580 2285 581
rect 2227 540 2236 580
rect 2276 540 2285 580
rect 2227 539 2285 540
rect 1649 482 1681 492
rect 1555 312 1613 313
rect 1555 272 1564 312
rect 1604 272 1613 312
rect 1555 271 1613 272
rect 1406 151 1438 161
rect 1636 180 1649 181
rect 1751 482 1783 492
rect 1853 489 1885 492
rect 1738 228 1751 229
rect 1840 488 1898 489
rect 1840 448 1849 488
rect 1889 448 1898 488
rect 1840 447 1853 448
rect 1783 228 1796 229
rect 1738 188 1747 228
rect 1787 188 1796 228
rect 1738 187 1751 188
rect 1681 180 1694 181
rect 1214 110 1292 120
rect 1636 140 1645 180
rect 1685 140 1694 180
rect 1636 139 1649 140
rect 774 88 1364 110
rect 1681 139 1694 140
rect 1649 100 1681 110
rect 1783 187 1796 188
rect 1751 100 1783 110
rect 1885 447 1898 448
rect 1955 482 1987 492
rect 1853 100 1885 110
rect 2057 482 2089 492
rect 1955 100 1987 110
rect 2044 144 2057 145
rect 2159 482 2191 492
rect 2146 228 2159 229
rect 2240 313 2272 539
rect 2321 397 2353 623
rect 2308 396 2366 397
rect 2308 356 2317 396
rect 2357 356 2366 396
rect 2308 355 2366 356
rect 2227 312 2285 313
rect 2227 272 2236 312
rect 2276 272 2285 312
rect 2227 271 2285 272
rect 2191 228 2204 229
rect 2146 188 2155 228
rect 2195 188 2204 228
rect 2146 187 2159 188
rect 2089 144 2102 145
rect 2044 104 2053 144
rect 2093 104 2102 144
rect 2044 103 2102 104
rect 2191 187 2204 188
rect 2402 193 2434 474
rect 2518 646 2550 656
rect 2518 412 2550 474
rect 2634 646 2666 712
rect 2837 646 3029 712
rect 2837 614 2847 646
rect 3019 614 3029 646
rect 3085 595 3117 676
rect 3173 646 3365 712
rect 3173 614 3183 646
rect 3355 614 3365 646
rect 3536 646 3568 712
rect 3072 580 3085 581
rect 3117 580 3130 581
rect 2837 512 2847 544
rect 3019 512 3029 544
rect 3072 540 3081 580
rect 3121 540 3130 580
rect 3072 539 3130 540
rect 3173 512 3183 544
rect 3355 512 3365 544
rect 2634 464 2666 474
rect 2932 412 2964 512
rect 2508 380 2518 412
rect 2550 380 2964 412
rect 3238 412 3270 512
rect 3536 464 3568 474
rect 3652 646 3684 656
rect 3652 412 3684 474
rect 3768 646 3800 712
rect 4144 576 5032 591
rect 4144 544 4158 576
rect 4190 544 4434 576
rect 4466 544 4710 576
rect 4742 544 4986 576
rect 5018 544 5032 576
rect 4144 529 5032 544
rect 3238 397 3652 412
rect 2518 244 2550 380
rect 2548 212 2550 244
rect 2728 232 2760 380
rect 2932 313 2964 380
rect 3021 396 3079 397
rect 3021 356 3030 396
rect 3070 356 3079 396
rect 2919 312 2977 313
rect 2919 272 2928 312
rect 2968 272 2977 312
rect 2919 271 2977 272
rect 3021 308 3079 356
rect 3021 276 3034 308
rect 3066 276 3079 308
rect 3021 271 3079 276
rect 3123 312 3181 397
rect 3225 396 3652 397
rect 3225 356 3234 396
rect 3274 380 3652 396
rect 3684 380 3694 412
rect 3274 356 3283 380
rect 3225 355 3283 356
rect 3123 272 3132 312
rect 3172 272 3181 312
rect 3123 271 3181 272
rect 2932 232 2964 271
rect 3238 232 3270 355
rect 3442 232 3474 380
rect 3652 244 3684 380
rect 2402 151 2434 161
rect 2057 100 2089 103
rect 2159 100 2191 110
rect 2548 110 2626 120
rect 2658 110 2830 120
rect 2862 110 3034 120
rect 2476 88 3066 110
rect 3168 110 3340 120
rect 3372 110 3544 120
rect 3652 212 3654 244
rect 3768 193 3800 474
rect 3768 151 3800 161
rect 4020 482 4052 492
rect 4007 144 4020 145
rect 4296 482 4328 492
rect 4052 144 4065 145
rect 3576 110 3654 120
rect 3136 88 3726 110
rect 4007 104 4016 144
rect 4056 104 4065 144
rect 4007 103 4065 104
rect 4572 482 4604 492
rect 4020 100 4052 103
rect 4296 44 4328 110
rect 4559 144 4572 145
rect 4848 482 4880 492
rect 4604 144 4617 145
rect 4559 104 4568 144
rect 4608 104 4617 144
rect 4559 103 4617 104
rect 5124 482 5156 492
rect 4572 100 4604 103
rect 4848 44 4880 110
rect 5111 144 5124 145
rect 5156 144 5169 145
rect 5111 104 5120 144
rect 5160 104 5169 144
rect 5111 103 5169 104
rect 5124 100 5156 103
rect 0 16 5280 44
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
rect 5248 -16 5280 16
rect 0 -44 5280 -16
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
rect 2104 660 2144 664
rect 2104 628 2108 660
rect 2108 628 2140 660
rect 2140 628 2144 660
rect 2104 624 2144 628
rect 2317 624 2357 664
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
rect 2236 540 2276 580
rect 1564 272 1604 312
rect 1849 482 1889 488
rect 1849 448 1853 482
rect 1853 448 1885 482
rect 1885 448 1889 482
rect 1747 188 1751 228
rect 1751 188 1783 228
rect 1783 188 1787 228
rect 1645 140 1649 180
rect 1649 140 1681 180
rect 1681 140 1685 180
rect 2317 356 2357 396
rect 2236 272 2276 312
rect 2155 188 2159 228
rect 2159 188 2191 228
rect 2191 188 2195 228
rect 2053 110 2057 144
rect 2057 110 2089 144
rect 2089 110 2093 144
rect 2053 104 2093 110
rect 3081 563 3085 580
rect 3085 563 3117 580
rect 3117 563 3121 580
rect 3081 540 3121 563
rect 3030 356 3070 396
rect 2928 272 2968 312
rect 3234 356 3274 396
rect 3132 308 3172 312
rect 3132 276 3136 308
rect 3136 276 3168 308
rect 3168 276 3172 308
rect 3132 272 3172 276
rect 4016 110 4020 144
rect 4020 110 4052 144
rect 4052 110 4056 144
rect 4016 104 4056 110
rect 4568 110 4572 144
rect 4572 110 4604 144
rect 4604 110 4608 144
rect 4568 104 4608 110
rect 5120 110 5124 144
rect 5124 110 5156 144
rect 5156 110 5160 144
rect 5120 104 5160 110
<< metal2 >>
rect 710 623 1412 665
rect 1474 664 1745 665
rect 1474 624 1483 664
rect 1523 624 1696 664
rect 1736 624 1745 664
rect 1474 623 1745 624
rect 2095 664 2366 665
rect 2095 624 2104 664
rect 2144 624 2317 664
rect 2357 624 2366 664
rect 2095 623 2366 624
rect 2428 623 3130 665
rect 719 581 759 623
rect 710 580 768 581
rect 710 540 719 580
rect 759 540 768 580
rect 710 539 768 540
rect 1363 489 1403 623
rect 1555 580 1847 581
rect 1555 540 1564 580
rect 1604 540 1798 580
rect 1838 540 1847 580
rect 1555 539 1847 540
rect 1993 580 2285 581
rect 1993 540 2002 580
rect 2042 540 2236 580
rect 2276 540 2285 580
rect 1993 539 2285 540
rect 1354 447 1713 489
rect 1819 488 1919 497
rect 2437 489 2477 623
rect 3081 581 3121 623
rect 3072 580 3130 581
rect 3072 540 3081 580
rect 3121 540 3130 580
rect 3072 539 3130 540
rect 1819 448 1849 488
rect 1889 448 1919 488
rect 1664 397 1704 447
rect 1819 439 1919 448
rect 2127 447 2486 489
rect 2136 397 2176 447
rect 557 396 1532 397
rect 557 356 566 396
rect 606 356 770 396
rect 810 356 1483 396
rect 1523 356 1532 396
rect 557 355 1532 356
rect 1655 355 2185 397
rect 2308 396 3283 397
rect 2308 356 2317 396
rect 2357 356 3030 396
rect 3070 356 3234 396
rect 3274 356 3283 396
rect 2308 355 3283 356
rect 659 312 1613 313
rect 659 272 668 312
rect 708 272 872 312
rect 912 272 1564 312
rect 1604 272 1613 312
rect 659 271 1613 272
rect 2227 312 3181 313
rect 2227 272 2236 312
rect 2276 272 2928 312
rect 2968 272 3132 312
rect 3172 272 3181 312
rect 2227 271 3181 272
rect 1738 228 2204 229
rect 1636 180 1694 210
rect 1738 188 1747 228
rect 1787 188 2155 228
rect 2195 188 2204 228
rect 1738 187 2204 188
rect 2337 187 3865 229
rect 1636 140 1645 180
rect 1685 140 1694 180
rect 2346 145 2386 187
rect 3816 145 3856 187
rect 1636 110 1694 140
rect 2044 144 2395 145
rect 2044 104 2053 144
rect 2093 104 2395 144
rect 2044 103 2395 104
rect 3807 144 5169 145
rect 3807 104 4016 144
rect 4056 104 4568 144
rect 4608 104 5120 144
rect 5160 104 5169 144
rect 3807 103 5169 104
<< labels >>
flabel metal1 0 712 5280 800 0 FreeSans 160 0 0 0 VDD
port 9 nsew power bidirectional abutment
flabel metal1 0 -44 5280 44 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional abutment
flabel metal1 672 88 704 232 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 774 88 806 232 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 3136 88 3168 232 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 3034 88 3066 232 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 1853 100 1885 110 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 1649 100 1681 110 0 FreeSans 160 0 0 0 Y_N
port 6 nsew signal output
flabel metal1 4144 529 5032 591 0 FreeSans 160 0 0 0 VBN
port 7 nsew signal input
flabel metal1 723 596 755 676 0 FreeSans 160 0 0 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 5280 756
string generated_by mag/fothar_mcml_and2_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
