magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797784864
<< checkpaint >>
rect -2048 -2044 6176 2834
<< nwell >>
rect -48 650 4176 834
rect 3052 398 4176 650
<< nmos >>
rect 178 96 378 496
rect 454 96 654 496
rect 730 96 930 496
rect 1006 96 1206 496
rect 1282 96 1482 496
rect 1558 96 1758 496
rect 1834 96 2034 496
rect 2110 96 2310 496
rect 2488 96 2514 496
rect 2590 96 2616 496
rect 2794 96 2820 496
rect 2896 96 2922 496
rect 3130 96 3156 196
rect 3238 96 3264 296
rect 3340 96 3366 296
rect 3442 96 3468 296
rect 3646 96 3672 296
rect 3748 96 3774 296
rect 3850 96 3876 296
rect 3958 96 3984 196
<< pmos >>
rect 3261 460 3301 660
rect 3377 460 3417 660
rect 3493 460 3519 660
rect 3595 460 3621 660
rect 3697 460 3737 660
rect 3813 460 3853 660
<< ndiff >>
rect 110 482 178 496
rect 110 110 124 482
rect 156 110 178 482
rect 110 96 178 110
rect 378 482 454 496
rect 378 110 400 482
rect 432 110 454 482
rect 378 96 454 110
rect 654 482 730 496
rect 654 110 676 482
rect 708 110 730 482
rect 654 96 730 110
rect 930 482 1006 496
rect 930 110 952 482
rect 984 110 1006 482
rect 930 96 1006 110
rect 1206 482 1282 496
rect 1206 110 1228 482
rect 1260 110 1282 482
rect 1206 96 1282 110
rect 1482 482 1558 496
rect 1482 110 1504 482
rect 1536 110 1558 482
rect 1482 96 1558 110
rect 1758 482 1834 496
rect 1758 110 1780 482
rect 1812 110 1834 482
rect 1758 96 1834 110
rect 2034 482 2110 496
rect 2034 110 2056 482
rect 2088 110 2110 482
rect 2034 96 2110 110
rect 2310 482 2378 496
rect 2310 110 2332 482
rect 2364 110 2378 482
rect 2310 96 2378 110
rect 2420 482 2488 496
rect 2420 110 2434 482
rect 2466 110 2488 482
rect 2420 96 2488 110
rect 2514 482 2590 496
rect 2514 110 2536 482
rect 2568 110 2590 482
rect 2514 96 2590 110
rect 2616 482 2684 496
rect 2616 110 2638 482
rect 2670 110 2684 482
rect 2616 96 2684 110
rect 2726 482 2794 496
rect 2726 110 2740 482
rect 2772 110 2794 482
rect 2726 96 2794 110
rect 2820 482 2896 496
rect 2820 110 2842 482
rect 2874 110 2896 482
rect 2820 96 2896 110
rect 2922 482 2990 496
rect 2922 110 2944 482
rect 2976 110 2990 482
rect 3170 282 3238 296
rect 3170 196 3184 282
rect 2922 96 2990 110
rect 3056 162 3130 196
rect 3056 130 3070 162
rect 3102 130 3130 162
rect 3056 96 3130 130
rect 3156 110 3184 196
rect 3216 110 3238 282
rect 3156 96 3238 110
rect 3264 282 3340 296
rect 3264 110 3286 282
rect 3318 110 3340 282
rect 3264 96 3340 110
rect 3366 282 3442 296
rect 3366 110 3388 282
rect 3420 110 3442 282
rect 3366 96 3442 110
rect 3468 282 3536 296
rect 3468 110 3490 282
rect 3522 110 3536 282
rect 3468 96 3536 110
rect 3578 282 3646 296
rect 3578 110 3592 282
rect 3624 110 3646 282
rect 3578 96 3646 110
rect 3672 282 3748 296
rect 3672 110 3694 282
rect 3726 110 3748 282
rect 3672 96 3748 110
rect 3774 282 3850 296
rect 3774 110 3796 282
rect 3828 110 3850 282
rect 3774 96 3850 110
rect 3876 282 3944 296
rect 3876 110 3898 282
rect 3930 196 3944 282
rect 3930 110 3958 196
rect 3876 96 3958 110
rect 3984 162 4058 196
rect 3984 130 4012 162
rect 4044 130 4058 162
rect 3984 96 4058 130
<< pdiff >>
rect 3193 646 3261 660
rect 3193 474 3207 646
rect 3239 474 3261 646
rect 3193 460 3261 474
rect 3301 646 3377 660
rect 3301 474 3323 646
rect 3355 474 3377 646
rect 3301 460 3377 474
rect 3417 646 3493 660
rect 3417 474 3439 646
rect 3471 474 3493 646
rect 3417 460 3493 474
rect 3519 646 3595 660
rect 3519 474 3541 646
rect 3573 474 3595 646
rect 3519 460 3595 474
rect 3621 646 3697 660
rect 3621 474 3643 646
rect 3675 474 3697 646
rect 3621 460 3697 474
rect 3737 646 3813 660
rect 3737 474 3759 646
rect 3791 474 3813 646
rect 3737 460 3813 474
rect 3853 646 3921 660
rect 3853 474 3875 646
rect 3907 474 3921 646
rect 3853 460 3921 474
<< ndiffc >>
rect 124 110 156 482
rect 400 110 432 482
rect 676 110 708 482
rect 952 110 984 482
rect 1228 110 1260 482
rect 1504 110 1536 482
rect 1780 110 1812 482
rect 2056 110 2088 482
rect 2332 110 2364 482
rect 2434 110 2466 482
rect 2536 110 2568 482
rect 2638 110 2670 482
rect 2740 110 2772 482
rect 2842 110 2874 482
rect 2944 110 2976 482
rect 3070 130 3102 162
rect 3184 110 3216 282
rect 3286 110 3318 282
rect 3388 110 3420 282
rect 3490 110 3522 282
rect 3592 110 3624 282
rect 3694 110 3726 282
rect 3796 110 3828 282
rect 3898 110 3930 282
rect 4012 130 4044 162
<< pdiffc >>
rect 3207 474 3239 646
rect 3323 474 3355 646
rect 3439 474 3471 646
rect 3541 474 3573 646
rect 3643 474 3675 646
rect 3759 474 3791 646
rect 3875 474 3907 646
<< psubdiff >>
rect 0 16 4128 30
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
rect 4096 -16 4128 16
rect 0 -30 4128 -16
<< nsubdiff >>
rect 0 772 4128 786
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
rect 4096 740 4128 772
rect 0 726 4128 740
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
<< poly >>
rect 3261 660 3301 696
rect 3377 660 3417 696
rect 3493 660 3519 696
rect 3595 660 3621 696
rect 3697 660 3737 696
rect 3813 660 3853 696
rect 248 576 308 590
rect 248 560 262 576
rect 178 544 262 560
rect 294 560 308 576
rect 524 576 584 590
rect 524 560 538 576
rect 294 544 378 560
rect 178 496 378 544
rect 454 544 538 560
rect 570 560 584 576
rect 800 576 860 590
rect 800 560 814 576
rect 570 544 654 560
rect 454 496 654 544
rect 730 544 814 560
rect 846 560 860 576
rect 1076 576 1136 590
rect 1076 560 1090 576
rect 846 544 930 560
rect 730 496 930 544
rect 1006 544 1090 560
rect 1122 560 1136 576
rect 1352 576 1412 590
rect 1352 560 1366 576
rect 1122 544 1206 560
rect 1006 496 1206 544
rect 1282 544 1366 560
rect 1398 560 1412 576
rect 1628 576 1688 590
rect 1628 560 1642 576
rect 1398 544 1482 560
rect 1282 496 1482 544
rect 1558 544 1642 560
rect 1674 560 1688 576
rect 1904 576 1964 590
rect 1904 560 1918 576
rect 1674 544 1758 560
rect 1558 496 1758 544
rect 1834 544 1918 560
rect 1950 560 1964 576
rect 2180 576 2240 590
rect 2180 560 2194 576
rect 1950 544 2034 560
rect 1834 496 2034 544
rect 2110 544 2194 560
rect 2226 560 2240 576
rect 2471 576 2531 590
rect 2226 544 2310 560
rect 2110 496 2310 544
rect 2471 544 2485 576
rect 2517 544 2531 576
rect 2471 530 2531 544
rect 2573 576 2633 590
rect 2573 544 2587 576
rect 2619 544 2633 576
rect 2573 530 2633 544
rect 2777 576 2837 590
rect 2777 544 2791 576
rect 2823 544 2837 576
rect 2777 530 2837 544
rect 2879 576 2939 590
rect 2879 544 2893 576
rect 2925 544 2939 576
rect 2879 530 2939 544
rect 2488 496 2514 530
rect 2590 496 2616 530
rect 2794 496 2820 530
rect 2896 496 2922 530
rect 3261 374 3301 460
rect 3251 360 3311 374
rect 3251 344 3265 360
rect 3238 328 3265 344
rect 3297 344 3311 360
rect 3377 344 3417 460
rect 3493 442 3519 460
rect 3595 442 3621 460
rect 3493 428 3621 442
rect 3493 396 3541 428
rect 3573 396 3621 428
rect 3493 382 3621 396
rect 3697 344 3737 460
rect 3813 374 3853 460
rect 3803 360 3863 374
rect 3803 344 3817 360
rect 3297 328 3468 344
rect 3238 314 3468 328
rect 3238 296 3264 314
rect 3340 296 3366 314
rect 3442 296 3468 314
rect 3646 328 3817 344
rect 3849 344 3863 360
rect 3849 328 3876 344
rect 3646 314 3876 328
rect 3646 296 3672 314
rect 3748 296 3774 314
rect 3850 296 3876 314
rect 3086 276 3156 290
rect 3086 244 3100 276
rect 3132 244 3156 276
rect 3086 230 3156 244
rect 3130 196 3156 230
rect 3958 276 4028 290
rect 3958 244 3982 276
rect 4014 244 4028 276
rect 3958 230 4028 244
rect 3958 196 3984 230
rect 178 60 378 96
rect 454 60 654 96
rect 730 60 930 96
rect 1006 60 1206 96
rect 1282 60 1482 96
rect 1558 60 1758 96
rect 1834 60 2034 96
rect 2110 60 2310 96
rect 2488 60 2514 96
rect 2590 60 2616 96
rect 2794 60 2820 96
rect 2896 60 2922 96
rect 3130 60 3156 96
rect 3238 60 3264 96
rect 3340 60 3366 96
rect 3442 60 3468 96
rect 3646 60 3672 96
rect 3748 60 3774 96
rect 3850 60 3876 96
rect 3958 60 3984 96
<< polycont >>
rect 262 544 294 576
rect 538 544 570 576
rect 814 544 846 576
rect 1090 544 1122 576
rect 1366 544 1398 576
rect 1642 544 1674 576
rect 1918 544 1950 576
rect 2194 544 2226 576
rect 2485 544 2517 576
rect 2587 544 2619 576
rect 2791 544 2823 576
rect 2893 544 2925 576
rect 3265 328 3297 360
rect 3541 396 3573 428
rect 3817 328 3849 360
rect 3100 244 3132 276
rect 3982 244 4014 276
<< metal1 >>
rect 0 772 4128 800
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
rect 4096 740 4128 772
rect 0 712 4128 740
rect 248 576 2240 591
rect 248 544 262 576
rect 294 544 538 576
rect 570 544 814 576
rect 846 544 1090 576
rect 1122 544 1366 576
rect 1398 544 1642 576
rect 1674 544 1918 576
rect 1950 544 2194 576
rect 2226 544 2240 576
rect 248 529 2240 544
rect 2471 576 2531 655
rect 2471 570 2485 576
rect 2517 570 2531 576
rect 2471 530 2481 570
rect 2521 530 2531 570
rect 2471 529 2531 530
rect 2573 654 2633 655
rect 2573 614 2583 654
rect 2623 614 2633 654
rect 2573 576 2633 614
rect 2573 544 2587 576
rect 2619 544 2633 576
rect 2573 529 2633 544
rect 2777 654 2837 655
rect 2777 614 2787 654
rect 2827 614 2837 654
rect 2777 576 2837 614
rect 2777 544 2791 576
rect 2823 544 2837 576
rect 2777 529 2837 544
rect 2879 576 2939 655
rect 2879 570 2893 576
rect 2925 570 2939 576
rect 2879 530 2889 570
rect 2929 530 2939 570
rect 2879 529 2939 530
rect 124 482 156 492
rect 400 482 432 492
rect 124 44 156 110
rect 387 144 400 145
rect 676 482 708 492
rect 432 144 445 145
rect 387 104 396 144
rect 436 104 445 144
rect 387 103 445 104
rect 952 482 984 492
rect 400 100 432 103
rect 676 44 708 110
rect 939 144 952 145
rect 1228 482 1260 492
rect 984 144 997 145
rect 939 104 948 144
rect 988 104 997 144
rect 939 103 997 104
rect 1504 482 1536 492
rect 1491 274 1504 275
rect 1780 482 1812 492
rect 1536 274 1549 275
rect 1491 234 1500 274
rect 1540 234 1549 274
rect 1491 233 1504 234
rect 952 100 984 103
rect 1228 44 1260 110
rect 1536 233 1549 234
rect 1504 100 1536 110
rect 2056 482 2088 492
rect 2043 274 2056 275
rect 2332 482 2364 492
rect 2088 274 2101 275
rect 2043 234 2052 274
rect 2092 234 2101 274
rect 2043 233 2056 234
rect 1780 44 1812 110
rect 2088 233 2101 234
rect 2056 100 2088 110
rect 2434 482 2466 492
rect 2421 420 2434 421
rect 2536 482 2568 492
rect 2466 420 2479 421
rect 2421 380 2430 420
rect 2470 380 2479 420
rect 2421 379 2434 380
rect 2332 44 2364 110
rect 2466 379 2479 380
rect 2434 100 2466 110
rect 2523 144 2536 145
rect 2638 482 2670 492
rect 2625 420 2638 421
rect 2740 482 2772 492
rect 2670 420 2683 421
rect 2625 380 2634 420
rect 2674 380 2683 420
rect 2625 379 2638 380
rect 2568 144 2581 145
rect 2523 104 2532 144
rect 2572 104 2581 144
rect 2523 103 2581 104
rect 2670 379 2683 380
rect 2727 420 2740 421
rect 2842 482 2874 492
rect 2772 420 2785 421
rect 2727 380 2736 420
rect 2776 380 2785 420
rect 2727 379 2740 380
rect 2536 100 2568 103
rect 2638 100 2670 110
rect 2772 379 2785 380
rect 2829 274 2842 275
rect 2944 482 2976 492
rect 2931 420 2944 421
rect 2976 420 2989 421
rect 2931 380 2940 420
rect 2980 380 2989 420
rect 2931 379 2944 380
rect 2874 274 2887 275
rect 2829 234 2838 274
rect 2878 234 2887 274
rect 2829 233 2842 234
rect 2740 100 2772 110
rect 2874 233 2887 234
rect 2842 100 2874 110
rect 2976 379 2989 380
rect 3100 276 3132 712
rect 3207 655 3239 656
rect 3194 654 3252 655
rect 3194 614 3203 654
rect 3243 614 3252 654
rect 3194 613 3207 614
rect 3239 613 3252 614
rect 3323 646 3355 712
rect 3439 655 3471 656
rect 3207 360 3239 474
rect 3426 654 3484 655
rect 3426 614 3435 654
rect 3475 614 3484 654
rect 3426 613 3439 614
rect 3323 464 3355 474
rect 3471 613 3484 614
rect 3541 646 3573 712
rect 3439 360 3471 474
rect 3643 646 3675 656
rect 3630 524 3643 525
rect 3759 646 3791 712
rect 3675 524 3688 525
rect 3630 484 3639 524
rect 3679 484 3688 524
rect 3630 483 3643 484
rect 3541 464 3573 474
rect 3675 483 3688 484
rect 3207 328 3265 360
rect 3297 328 3471 360
rect 3511 396 3541 428
rect 3573 396 3603 428
rect 3511 328 3603 396
rect 3643 360 3675 474
rect 3875 646 3907 656
rect 3862 524 3875 525
rect 3907 524 3920 525
rect 3862 484 3871 524
rect 3911 484 3920 524
rect 3862 483 3875 484
rect 3759 464 3791 474
rect 3907 483 3920 484
rect 3875 360 3907 474
rect 3643 328 3817 360
rect 3849 328 3907 360
rect 3184 282 3216 292
rect 3100 234 3132 244
rect 3171 260 3184 261
rect 3286 282 3318 292
rect 3216 260 3229 261
rect 3171 220 3180 260
rect 3220 220 3229 260
rect 3171 219 3184 220
rect 3057 166 3115 182
rect 3057 126 3066 166
rect 3106 126 3115 166
rect 3057 110 3115 126
rect 3216 219 3229 220
rect 3273 166 3286 167
rect 3388 282 3420 292
rect 3375 260 3388 261
rect 3490 282 3522 292
rect 3420 260 3433 261
rect 3375 220 3384 260
rect 3424 220 3433 260
rect 3375 219 3388 220
rect 3318 166 3331 167
rect 3273 126 3282 166
rect 3322 126 3331 166
rect 3273 125 3286 126
rect 2944 100 2976 110
rect 3184 100 3216 110
rect 3318 125 3331 126
rect 3286 100 3318 110
rect 3420 219 3433 220
rect 3477 166 3490 167
rect 3592 282 3624 292
rect 3522 166 3535 167
rect 3477 126 3486 166
rect 3526 126 3535 166
rect 3477 125 3490 126
rect 3388 100 3420 110
rect 3522 125 3535 126
rect 3579 166 3592 167
rect 3694 282 3726 292
rect 3681 260 3694 261
rect 3796 282 3828 292
rect 3726 260 3739 261
rect 3681 220 3690 260
rect 3730 220 3739 260
rect 3681 219 3694 220
rect 3624 166 3637 167
rect 3579 126 3588 166
rect 3628 126 3637 166
rect 3579 125 3592 126
rect 3490 100 3522 110
rect 3624 125 3637 126
rect 3592 100 3624 110
rect 3726 219 3739 220
rect 3783 166 3796 167
rect 3898 282 3930 292
rect 3885 260 3898 261
rect 3982 276 4014 712
rect 3930 260 3943 261
rect 3885 220 3894 260
rect 3934 220 3943 260
rect 3982 234 4014 244
rect 3885 219 3898 220
rect 3828 166 3841 167
rect 3783 126 3792 166
rect 3832 126 3841 166
rect 3783 125 3796 126
rect 3694 100 3726 110
rect 3828 125 3841 126
rect 3796 100 3828 110
rect 3930 219 3943 220
rect 3999 166 4057 182
rect 3999 126 4008 166
rect 4048 126 4057 166
rect 3999 110 4057 126
rect 3898 100 3930 110
rect 0 16 4128 44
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
rect 4096 -16 4128 16
rect 0 -44 4128 -16
<< via1 >>
rect 2481 544 2485 570
rect 2485 544 2517 570
rect 2517 544 2521 570
rect 2481 530 2521 544
rect 2583 614 2623 654
rect 2787 614 2827 654
rect 2889 544 2893 570
rect 2893 544 2925 570
rect 2925 544 2929 570
rect 2889 530 2929 544
rect 396 110 400 144
rect 400 110 432 144
rect 432 110 436 144
rect 396 104 436 110
rect 948 110 952 144
rect 952 110 984 144
rect 984 110 988 144
rect 948 104 988 110
rect 1500 234 1504 274
rect 1504 234 1536 274
rect 1536 234 1540 274
rect 2052 234 2056 274
rect 2056 234 2088 274
rect 2088 234 2092 274
rect 2430 380 2434 420
rect 2434 380 2466 420
rect 2466 380 2470 420
rect 2634 380 2638 420
rect 2638 380 2670 420
rect 2670 380 2674 420
rect 2532 110 2536 144
rect 2536 110 2568 144
rect 2568 110 2572 144
rect 2532 104 2572 110
rect 2736 380 2740 420
rect 2740 380 2772 420
rect 2772 380 2776 420
rect 2940 380 2944 420
rect 2944 380 2976 420
rect 2976 380 2980 420
rect 2838 234 2842 274
rect 2842 234 2874 274
rect 2874 234 2878 274
rect 3203 646 3243 654
rect 3203 614 3207 646
rect 3207 614 3239 646
rect 3239 614 3243 646
rect 3435 646 3475 654
rect 3435 614 3439 646
rect 3439 614 3471 646
rect 3471 614 3475 646
rect 3639 484 3643 524
rect 3643 484 3675 524
rect 3675 484 3679 524
rect 3871 484 3875 524
rect 3875 484 3907 524
rect 3907 484 3911 524
rect 3180 220 3184 260
rect 3184 220 3216 260
rect 3216 220 3220 260
rect 3066 162 3106 166
rect 3066 130 3070 162
rect 3070 130 3102 162
rect 3102 130 3106 162
rect 3066 126 3106 130
rect 3384 220 3388 260
rect 3388 220 3420 260
rect 3420 220 3424 260
rect 3282 126 3286 166
rect 3286 126 3318 166
rect 3318 126 3322 166
rect 3486 126 3490 166
rect 3490 126 3522 166
rect 3522 126 3526 166
rect 3690 220 3694 260
rect 3694 220 3726 260
rect 3726 220 3730 260
rect 3588 126 3592 166
rect 3592 126 3624 166
rect 3624 126 3628 166
rect 3894 220 3898 260
rect 3898 220 3930 260
rect 3930 220 3934 260
rect 3792 126 3796 166
rect 3796 126 3828 166
rect 3828 126 3832 166
rect 4008 162 4048 166
rect 4008 130 4012 162
rect 4012 130 4044 162
rect 4044 130 4048 162
rect 4008 126 4048 130
<< metal2 >>
rect 2574 654 4057 655
rect 2574 614 2583 654
rect 2623 614 2787 654
rect 2827 614 3203 654
rect 3243 614 3435 654
rect 3475 614 4057 654
rect 2574 613 4057 614
rect 2472 570 3106 571
rect 2472 530 2481 570
rect 2521 530 2889 570
rect 2929 530 3106 570
rect 2472 529 3106 530
rect 3066 525 3106 529
rect 3066 524 3966 525
rect 3066 484 3639 524
rect 3679 484 3871 524
rect 3911 484 3966 524
rect 3066 483 3966 484
rect 2421 420 2479 450
rect 2421 380 2430 420
rect 2470 380 2479 420
rect 2421 350 2479 380
rect 2625 420 2683 450
rect 2625 380 2634 420
rect 2674 380 2683 420
rect 2625 350 2683 380
rect 2727 420 2785 450
rect 2727 380 2736 420
rect 2776 380 2785 420
rect 2727 350 2785 380
rect 2931 420 2989 450
rect 2931 380 2940 420
rect 2980 380 2989 420
rect 2931 350 2989 380
rect 1491 274 2887 275
rect 1491 234 1500 274
rect 1540 234 2052 274
rect 2092 234 2838 274
rect 2878 234 2887 274
rect 3066 261 3106 483
rect 4008 261 4048 613
rect 1491 233 2887 234
rect 3057 260 3433 261
rect 3057 220 3180 260
rect 3220 220 3384 260
rect 3424 220 3433 260
rect 3057 219 3433 220
rect 3681 260 4057 261
rect 3681 220 3690 260
rect 3730 220 3894 260
rect 3934 220 4057 260
rect 3681 219 4057 220
rect 3057 166 3535 167
rect 387 144 2581 145
rect 387 104 396 144
rect 436 104 948 144
rect 988 104 2532 144
rect 2572 104 2581 144
rect 3057 126 3066 166
rect 3106 126 3282 166
rect 3322 126 3486 166
rect 3526 126 3535 166
rect 3057 125 3535 126
rect 3579 166 4057 167
rect 3579 126 3588 166
rect 3628 126 3792 166
rect 3832 126 4008 166
rect 4048 126 4057 166
rect 3579 125 4057 126
rect 387 103 2581 104
<< labels >>
flabel metal1 0 712 4128 800 0 FreeSans 160 0 0 0 VDD
port 9 nsew power bidirectional abutment
flabel metal1 0 -44 4128 44 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional abutment
flabel metal1 3592 172 3624 292 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 3490 172 3522 292 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 2434 100 2466 110 0 FreeSans 160 0 0 0 Y1
port 3 nsew signal output
flabel metal1 2638 100 2670 110 0 FreeSans 160 0 0 0 Y1_N
port 4 nsew signal output
flabel metal1 2944 100 2976 110 0 FreeSans 160 0 0 0 Y2
port 5 nsew signal output
flabel metal1 2740 100 2772 110 0 FreeSans 160 0 0 0 Y2_N
port 6 nsew signal output
flabel metal1 248 529 2240 591 0 FreeSans 160 0 0 0 VBN
port 7 nsew signal input
flabel metal1 3511 328 3603 428 0 FreeSans 160 0 0 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 4128 756
string generated_by mag/fothar_mcml_fanout2_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
