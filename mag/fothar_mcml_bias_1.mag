magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797737157
<< checkpaint >>
rect -2048 -2044 13568 2834
<< nwell >>
rect -48 678 11568 834
rect 4098 224 4758 678
rect 4978 82 6842 678
rect 9190 370 11172 678
rect 10282 82 11172 370
<< nmos >>
rect 2948 284 3148 604
rect 3224 284 3250 604
rect 3326 284 3352 604
rect 3428 284 3628 604
rect 3704 284 3904 604
rect 3940 284 3966 604
rect 6972 204 7172 604
rect 7248 204 7448 604
rect 7524 204 7724 604
rect 7800 204 8000 604
rect 8076 204 8276 604
rect 8454 204 8480 604
rect 8516 204 8542 604
rect 8722 204 8822 604
rect 8898 204 8998 604
rect 9176 144 9376 304
rect 4234 96 4834 136
rect 9494 140 9694 240
rect 9814 140 10014 240
<< pmos >>
rect 4228 286 4628 386
rect 5108 144 5148 544
rect 5224 144 5624 544
rect 5808 144 6208 544
rect 6312 144 6712 659
rect 9252 500 9452 600
rect 9494 500 9694 600
rect 9814 500 10014 600
rect 10056 500 10256 600
rect 10412 144 10438 344
rect 10542 144 11042 644
<< ndiff >>
rect 2880 590 2948 604
rect 2880 298 2894 590
rect 2926 298 2948 590
rect 2880 284 2948 298
rect 3148 590 3224 604
rect 3148 298 3170 590
rect 3202 298 3224 590
rect 3148 284 3224 298
rect 3250 590 3326 604
rect 3250 298 3272 590
rect 3304 298 3326 590
rect 3250 284 3326 298
rect 3352 590 3428 604
rect 3352 298 3374 590
rect 3406 298 3428 590
rect 3352 284 3428 298
rect 3628 590 3704 604
rect 3628 298 3650 590
rect 3682 298 3704 590
rect 3628 284 3704 298
rect 3904 284 3940 604
rect 3966 590 4034 604
rect 3966 298 3988 590
rect 4020 298 4034 590
rect 3966 284 4034 298
rect 4160 136 4220 146
rect 4848 136 4908 146
rect 6904 590 6972 604
rect 6904 218 6918 590
rect 6950 218 6972 590
rect 6904 204 6972 218
rect 7172 590 7248 604
rect 7172 218 7194 590
rect 7226 218 7248 590
rect 7172 204 7248 218
rect 7448 590 7524 604
rect 7448 218 7470 590
rect 7502 218 7524 590
rect 7448 204 7524 218
rect 7724 590 7800 604
rect 7724 218 7746 590
rect 7778 218 7800 590
rect 7724 204 7800 218
rect 8000 590 8076 604
rect 8000 218 8022 590
rect 8054 218 8076 590
rect 8000 204 8076 218
rect 8276 590 8344 604
rect 8276 218 8298 590
rect 8330 218 8344 590
rect 8276 204 8344 218
rect 8386 590 8454 604
rect 8386 218 8400 590
rect 8432 218 8454 590
rect 8386 204 8454 218
rect 8480 204 8516 604
rect 8542 590 8610 604
rect 8542 218 8564 590
rect 8596 218 8610 590
rect 8542 204 8610 218
rect 8654 590 8722 604
rect 8654 218 8668 590
rect 8700 218 8722 590
rect 8654 204 8722 218
rect 8822 590 8898 604
rect 8822 218 8844 590
rect 8876 218 8898 590
rect 8822 204 8898 218
rect 8998 590 9066 604
rect 8998 218 9020 590
rect 9052 218 9066 590
rect 8998 204 9066 218
rect 9108 290 9176 304
rect 9108 158 9122 290
rect 9154 158 9176 290
rect 9108 144 9176 158
rect 9376 290 9444 304
rect 9376 158 9398 290
rect 9430 158 9444 290
rect 9494 294 9694 308
rect 9494 262 9508 294
rect 9680 262 9694 294
rect 9494 240 9694 262
rect 9814 294 10014 308
rect 9814 262 9828 294
rect 10000 262 10014 294
rect 9814 240 10014 262
rect 9376 144 9444 158
rect 4160 132 4234 136
rect 4160 100 4174 132
rect 4206 100 4234 132
rect 4160 96 4234 100
rect 4834 132 4908 136
rect 4834 100 4862 132
rect 4894 100 4908 132
rect 4834 96 4908 100
rect 4160 86 4220 96
rect 4848 86 4908 96
rect 9494 118 9694 140
rect 9494 86 9508 118
rect 9680 86 9694 118
rect 9494 72 9694 86
rect 9814 118 10014 140
rect 9814 86 9828 118
rect 10000 86 10014 118
rect 9814 72 10014 86
<< pdiff >>
rect 6244 645 6312 659
rect 6244 544 6258 645
rect 5040 530 5108 544
rect 4160 372 4228 386
rect 4160 300 4174 372
rect 4206 300 4228 372
rect 4160 286 4228 300
rect 4628 372 4696 386
rect 4628 300 4650 372
rect 4682 300 4696 372
rect 4628 286 4696 300
rect 5040 158 5054 530
rect 5086 158 5108 530
rect 5040 144 5108 158
rect 5148 530 5224 544
rect 5148 158 5170 530
rect 5202 158 5224 530
rect 5148 144 5224 158
rect 5624 530 5692 544
rect 5624 158 5646 530
rect 5678 158 5692 530
rect 5624 144 5692 158
rect 5740 530 5808 544
rect 5740 158 5754 530
rect 5786 158 5808 530
rect 5740 144 5808 158
rect 6208 158 6258 544
rect 6290 158 6312 645
rect 6208 144 6312 158
rect 6712 645 6780 659
rect 6712 158 6734 645
rect 6766 158 6780 645
rect 9252 654 9452 668
rect 9252 622 9266 654
rect 9438 622 9452 654
rect 9252 600 9452 622
rect 9494 654 9694 668
rect 9494 622 9508 654
rect 9680 622 9694 654
rect 9494 600 9694 622
rect 9814 654 10014 668
rect 9814 622 9828 654
rect 10000 622 10014 654
rect 9814 600 10014 622
rect 10056 654 10256 668
rect 10056 622 10070 654
rect 10242 622 10256 654
rect 10056 600 10256 622
rect 10474 630 10542 644
rect 9252 478 9452 500
rect 9252 446 9266 478
rect 9438 446 9452 478
rect 9252 432 9452 446
rect 9494 478 9694 500
rect 9494 446 9508 478
rect 9680 446 9694 478
rect 9494 432 9694 446
rect 9814 478 10014 500
rect 9814 446 9828 478
rect 10000 446 10014 478
rect 9814 432 10014 446
rect 10056 478 10256 500
rect 10056 446 10070 478
rect 10242 446 10256 478
rect 10056 432 10256 446
rect 10474 344 10488 630
rect 10344 330 10412 344
rect 6712 144 6780 158
rect 10344 158 10358 330
rect 10390 158 10412 330
rect 10344 144 10412 158
rect 10438 158 10488 344
rect 10520 158 10542 630
rect 10438 144 10542 158
rect 11042 630 11110 644
rect 11042 158 11064 630
rect 11096 158 11110 630
rect 11042 144 11110 158
<< ndiffc >>
rect 2894 298 2926 590
rect 3170 298 3202 590
rect 3272 298 3304 590
rect 3374 298 3406 590
rect 3650 298 3682 590
rect 3988 298 4020 590
rect 6918 218 6950 590
rect 7194 218 7226 590
rect 7470 218 7502 590
rect 7746 218 7778 590
rect 8022 218 8054 590
rect 8298 218 8330 590
rect 8400 218 8432 590
rect 8564 218 8596 590
rect 8668 218 8700 590
rect 8844 218 8876 590
rect 9020 218 9052 590
rect 9122 158 9154 290
rect 9398 158 9430 290
rect 9508 262 9680 294
rect 9828 262 10000 294
rect 4174 100 4206 132
rect 4862 100 4894 132
rect 9508 86 9680 118
rect 9828 86 10000 118
<< pdiffc >>
rect 4174 300 4206 372
rect 4650 300 4682 372
rect 5054 158 5086 530
rect 5170 158 5202 530
rect 5646 158 5678 530
rect 5754 158 5786 530
rect 6258 158 6290 645
rect 6734 158 6766 645
rect 9266 622 9438 654
rect 9508 622 9680 654
rect 9828 622 10000 654
rect 10070 622 10242 654
rect 9266 446 9438 478
rect 9508 446 9680 478
rect 9828 446 10000 478
rect 10070 446 10242 478
rect 10358 158 10390 330
rect 10488 158 10520 630
rect 11064 158 11096 630
<< psubdiff >>
rect 0 16 11520 30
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
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11360 16
rect 11392 -16 11456 16
rect 11488 -16 11520 16
rect 0 -30 11520 -16
<< nsubdiff >>
rect 0 772 11520 786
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
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11360 772
rect 11392 740 11456 772
rect 11488 740 11520 772
rect 0 726 11520 740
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
rect 5408 -16 5440 16
rect 5504 -16 5536 16
rect 5600 -16 5632 16
rect 5696 -16 5728 16
rect 5792 -16 5824 16
rect 5888 -16 5920 16
rect 5984 -16 6016 16
rect 6080 -16 6112 16
rect 6176 -16 6208 16
rect 6272 -16 6304 16
rect 6368 -16 6400 16
rect 6464 -16 6496 16
rect 6560 -16 6592 16
rect 6656 -16 6688 16
rect 6752 -16 6784 16
rect 6848 -16 6880 16
rect 6944 -16 6976 16
rect 7040 -16 7072 16
rect 7136 -16 7168 16
rect 7232 -16 7264 16
rect 7328 -16 7360 16
rect 7424 -16 7456 16
rect 7520 -16 7552 16
rect 7616 -16 7648 16
rect 7712 -16 7744 16
rect 7808 -16 7840 16
rect 7904 -16 7936 16
rect 8000 -16 8032 16
rect 8096 -16 8128 16
rect 8192 -16 8224 16
rect 8288 -16 8320 16
rect 8384 -16 8416 16
rect 8480 -16 8512 16
rect 8576 -16 8608 16
rect 8672 -16 8704 16
rect 8768 -16 8800 16
rect 8864 -16 8896 16
rect 8960 -16 8992 16
rect 9056 -16 9088 16
rect 9152 -16 9184 16
rect 9248 -16 9280 16
rect 9344 -16 9376 16
rect 9440 -16 9472 16
rect 9536 -16 9568 16
rect 9632 -16 9664 16
rect 9728 -16 9760 16
rect 9824 -16 9856 16
rect 9920 -16 9952 16
rect 10016 -16 10048 16
rect 10112 -16 10144 16
rect 10208 -16 10240 16
rect 10304 -16 10336 16
rect 10400 -16 10432 16
rect 10496 -16 10528 16
rect 10592 -16 10624 16
rect 10688 -16 10720 16
rect 10784 -16 10816 16
rect 10880 -16 10912 16
rect 10976 -16 11008 16
rect 11072 -16 11104 16
rect 11168 -16 11200 16
rect 11264 -16 11296 16
rect 11360 -16 11392 16
rect 11456 -16 11488 16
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
rect 5408 740 5440 772
rect 5504 740 5536 772
rect 5600 740 5632 772
rect 5696 740 5728 772
rect 5792 740 5824 772
rect 5888 740 5920 772
rect 5984 740 6016 772
rect 6080 740 6112 772
rect 6176 740 6208 772
rect 6272 740 6304 772
rect 6368 740 6400 772
rect 6464 740 6496 772
rect 6560 740 6592 772
rect 6656 740 6688 772
rect 6752 740 6784 772
rect 6848 740 6880 772
rect 6944 740 6976 772
rect 7040 740 7072 772
rect 7136 740 7168 772
rect 7232 740 7264 772
rect 7328 740 7360 772
rect 7424 740 7456 772
rect 7520 740 7552 772
rect 7616 740 7648 772
rect 7712 740 7744 772
rect 7808 740 7840 772
rect 7904 740 7936 772
rect 8000 740 8032 772
rect 8096 740 8128 772
rect 8192 740 8224 772
rect 8288 740 8320 772
rect 8384 740 8416 772
rect 8480 740 8512 772
rect 8576 740 8608 772
rect 8672 740 8704 772
rect 8768 740 8800 772
rect 8864 740 8896 772
rect 8960 740 8992 772
rect 9056 740 9088 772
rect 9152 740 9184 772
rect 9248 740 9280 772
rect 9344 740 9376 772
rect 9440 740 9472 772
rect 9536 740 9568 772
rect 9632 740 9664 772
rect 9728 740 9760 772
rect 9824 740 9856 772
rect 9920 740 9952 772
rect 10016 740 10048 772
rect 10112 740 10144 772
rect 10208 740 10240 772
rect 10304 740 10336 772
rect 10400 740 10432 772
rect 10496 740 10528 772
rect 10592 740 10624 772
rect 10688 740 10720 772
rect 10784 740 10816 772
rect 10880 740 10912 772
rect 10976 740 11008 772
rect 11072 740 11104 772
rect 11168 740 11200 772
rect 11264 740 11296 772
rect 11360 740 11392 772
rect 11456 740 11488 772
<< poly >>
rect 3018 668 3078 682
rect 120 608 206 642
rect 120 576 134 608
rect 166 576 206 608
rect 120 542 206 576
rect 2706 608 2792 642
rect 3018 640 3032 668
rect 2706 576 2746 608
rect 2778 576 2792 608
rect 2948 636 3032 640
rect 3064 640 3078 668
rect 3498 668 3558 682
rect 3498 640 3512 668
rect 3064 636 3148 640
rect 2948 604 3148 636
rect 3224 604 3250 640
rect 3326 604 3352 640
rect 3428 636 3512 640
rect 3544 640 3558 668
rect 3774 668 3834 682
rect 3774 640 3788 668
rect 3544 636 3628 640
rect 3428 604 3628 636
rect 3704 636 3788 640
rect 3820 640 3834 668
rect 6312 659 6712 695
rect 7042 668 7102 682
rect 3820 636 3904 640
rect 3704 604 3904 636
rect 3940 604 3966 640
rect 2706 542 2792 576
rect 120 472 206 506
rect 120 440 134 472
rect 166 440 206 472
rect 120 406 206 440
rect 2706 472 2792 506
rect 2706 440 2746 472
rect 2778 440 2792 472
rect 2706 406 2792 440
rect 120 336 206 370
rect 120 304 134 336
rect 166 304 206 336
rect 120 270 206 304
rect 2706 336 2792 370
rect 2706 304 2746 336
rect 2778 304 2792 336
rect 2706 270 2792 304
rect 5108 544 5148 580
rect 5224 544 5624 580
rect 5808 544 6208 580
rect 4228 386 4628 422
rect 2948 248 3148 284
rect 3224 266 3250 284
rect 3326 266 3352 284
rect 3224 252 3352 266
rect 120 200 206 234
rect 120 168 134 200
rect 166 168 206 200
rect 120 134 206 168
rect 2706 200 2792 234
rect 3224 220 3272 252
rect 3304 220 3352 252
rect 3428 248 3628 284
rect 3704 248 3904 284
rect 3940 266 3966 284
rect 3940 252 4034 266
rect 3224 206 3352 220
rect 3940 220 3988 252
rect 4020 220 4034 252
rect 4228 254 4628 286
rect 4228 250 4524 254
rect 3940 206 4034 220
rect 4510 222 4524 250
rect 4556 250 4628 254
rect 4556 222 4570 250
rect 2706 168 2746 200
rect 2778 168 2792 200
rect 4270 200 4330 214
rect 4510 208 4570 222
rect 4270 172 4284 200
rect 2706 134 2792 168
rect 4234 168 4284 172
rect 4316 172 4330 200
rect 4316 168 4834 172
rect 4234 136 4834 168
rect 7042 640 7056 668
rect 6972 636 7056 640
rect 7088 640 7102 668
rect 7318 668 7378 682
rect 7318 640 7332 668
rect 7088 636 7172 640
rect 6972 604 7172 636
rect 7248 636 7332 640
rect 7364 640 7378 668
rect 7594 668 7654 682
rect 7594 640 7608 668
rect 7364 636 7448 640
rect 7248 604 7448 636
rect 7524 636 7608 640
rect 7640 640 7654 668
rect 7870 668 7930 682
rect 7870 640 7884 668
rect 7640 636 7724 640
rect 7524 604 7724 636
rect 7800 636 7884 640
rect 7916 640 7930 668
rect 8146 668 8206 682
rect 8146 640 8160 668
rect 7916 636 8000 640
rect 7800 604 8000 636
rect 8076 636 8160 640
rect 8192 640 8206 668
rect 8454 668 8542 682
rect 8192 636 8276 640
rect 8076 604 8276 636
rect 8454 636 8482 668
rect 8514 636 8542 668
rect 8742 668 8802 682
rect 8742 640 8756 668
rect 8454 618 8542 636
rect 8454 604 8480 618
rect 8516 604 8542 618
rect 8722 636 8756 640
rect 8788 640 8802 668
rect 8918 668 8978 682
rect 8918 640 8932 668
rect 8788 636 8822 640
rect 8722 604 8822 636
rect 8898 636 8932 640
rect 8964 640 8978 668
rect 8964 636 8998 640
rect 8898 604 8998 636
rect 10542 644 11042 680
rect 9178 566 9252 600
rect 9178 534 9192 566
rect 9224 534 9252 566
rect 9178 500 9252 534
rect 9452 500 9494 600
rect 9694 500 9730 600
rect 9778 500 9814 600
rect 10014 500 10056 600
rect 10256 566 10330 600
rect 10256 534 10284 566
rect 10316 534 10330 566
rect 10256 500 10330 534
rect 10412 344 10438 380
rect 9176 304 9376 340
rect 6972 168 7172 204
rect 7248 168 7448 204
rect 7524 168 7724 204
rect 7800 168 8000 204
rect 8076 168 8276 204
rect 8454 168 8480 204
rect 8516 168 8542 204
rect 8722 168 8822 204
rect 8898 168 8998 204
rect 5108 126 5148 144
rect 5224 126 5624 144
rect 5808 126 6208 144
rect 6312 126 6712 144
rect 4234 60 4834 96
rect 5098 112 5158 126
rect 5098 80 5112 112
rect 5144 80 5158 112
rect 5098 66 5158 80
rect 5224 112 6712 126
rect 5224 80 5646 112
rect 5678 80 6032 112
rect 6064 80 6712 112
rect 9176 112 9376 144
rect 9458 140 9494 240
rect 9694 206 9814 240
rect 9694 174 9738 206
rect 9770 174 9814 206
rect 9694 140 9814 174
rect 10014 140 10050 240
rect 9176 108 9260 112
rect 5224 66 6712 80
rect 9246 80 9260 108
rect 9292 108 9376 112
rect 9292 80 9306 108
rect 9246 66 9306 80
rect 10412 126 10438 144
rect 10542 126 11042 144
rect 10412 112 11042 126
rect 10412 80 10586 112
rect 10618 80 10928 112
rect 10960 80 11042 112
rect 10412 66 11042 80
<< polycont >>
rect 134 576 166 608
rect 2746 576 2778 608
rect 3032 636 3064 668
rect 3512 636 3544 668
rect 3788 636 3820 668
rect 134 440 166 472
rect 2746 440 2778 472
rect 134 304 166 336
rect 2746 304 2778 336
rect 134 168 166 200
rect 3272 220 3304 252
rect 3988 220 4020 252
rect 4524 222 4556 254
rect 2746 168 2778 200
rect 4284 168 4316 200
rect 7056 636 7088 668
rect 7332 636 7364 668
rect 7608 636 7640 668
rect 7884 636 7916 668
rect 8160 636 8192 668
rect 8482 636 8514 668
rect 8756 636 8788 668
rect 8932 636 8964 668
rect 9192 534 9224 566
rect 10284 534 10316 566
rect 5112 80 5144 112
rect 5646 80 5678 112
rect 6032 80 6064 112
rect 9738 174 9770 206
rect 9260 80 9292 112
rect 10586 80 10618 112
rect 10928 80 10960 112
<< ppolyres >>
rect 206 542 2706 642
rect 206 406 2706 506
rect 206 270 2706 370
rect 206 134 2706 234
<< metal1 >>
rect 0 772 11520 800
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
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11360 772
rect 11392 740 11456 772
rect 11488 740 11520 772
rect 0 712 11520 740
rect 2736 608 2788 712
rect 3022 636 3032 668
rect 3064 636 3512 668
rect 3544 636 3788 668
rect 3820 636 4020 668
rect 124 576 134 608
rect 166 576 176 608
rect 2736 576 2746 608
rect 2778 576 2788 608
rect 2894 590 2926 600
rect 124 472 176 576
rect 124 440 134 472
rect 166 440 176 472
rect 2736 440 2746 472
rect 2778 440 2788 472
rect 2736 336 2788 440
rect 124 304 134 336
rect 166 304 176 336
rect 2736 304 2746 336
rect 2778 304 2788 336
rect 124 200 176 304
rect 124 168 134 200
rect 166 168 176 200
rect 2733 205 2791 229
rect 2733 165 2742 205
rect 2782 165 2791 205
rect 2733 164 2791 165
rect 2894 44 2926 298
rect 3170 590 3202 600
rect 3272 590 3304 600
rect 3259 541 3272 542
rect 3374 590 3406 600
rect 3304 541 3317 542
rect 3259 501 3268 541
rect 3308 501 3317 541
rect 3259 500 3272 501
rect 3170 120 3202 298
rect 3304 500 3317 501
rect 3272 288 3304 298
rect 3262 220 3272 252
rect 3304 220 3314 252
rect 3262 206 3314 220
rect 3259 205 3317 206
rect 3259 165 3268 205
rect 3308 165 3317 205
rect 3259 164 3317 165
rect 3374 120 3406 298
rect 3170 88 3406 120
rect 3650 590 3682 600
rect 3988 590 4020 636
rect 3975 457 3988 458
rect 4020 457 4033 458
rect 3975 417 3984 457
rect 4024 417 4033 457
rect 3975 416 3988 417
rect 3650 44 3682 298
rect 4020 416 4033 417
rect 3988 288 4020 298
rect 4174 372 4206 382
rect 3978 220 3988 252
rect 4020 220 4030 252
rect 3978 206 4030 220
rect 3975 205 4033 206
rect 3975 165 3984 205
rect 4024 165 4033 205
rect 3975 164 4033 165
rect 4174 200 4206 300
rect 4650 372 4682 712
rect 5054 530 5086 540
rect 5041 373 5054 374
rect 5170 530 5202 712
rect 6258 645 6290 712
rect 8472 668 8524 712
rect 5086 373 5099 374
rect 5041 333 5050 373
rect 5090 333 5099 373
rect 5041 332 5054 333
rect 4650 290 4682 300
rect 4511 289 4569 290
rect 4511 249 4520 289
rect 4560 249 4569 289
rect 4511 248 4524 249
rect 4514 222 4524 248
rect 4556 248 4569 249
rect 4556 222 4566 248
rect 4271 205 4329 206
rect 4271 200 4280 205
rect 4174 168 4280 200
rect 4174 132 4206 168
rect 4271 165 4280 168
rect 4320 165 4329 205
rect 4271 164 4329 165
rect 5086 332 5099 333
rect 4164 100 4174 132
rect 4206 100 4216 132
rect 4852 100 4862 132
rect 4894 100 4904 132
rect 5054 112 5086 158
rect 5646 530 5678 540
rect 5633 289 5646 290
rect 5754 530 5786 540
rect 5741 457 5754 458
rect 5786 457 5799 458
rect 5741 417 5750 457
rect 5790 417 5799 457
rect 5741 416 5754 417
rect 5678 289 5691 290
rect 5633 249 5642 289
rect 5682 249 5691 289
rect 5633 248 5646 249
rect 5170 148 5202 158
rect 5678 248 5691 249
rect 5741 205 5754 206
rect 5786 416 5799 417
rect 5786 205 5799 206
rect 5741 165 5750 205
rect 5790 165 5799 205
rect 5741 164 5754 165
rect 5646 112 5678 158
rect 5786 164 5799 165
rect 5754 148 5786 158
rect 6258 148 6290 158
rect 6734 645 6766 655
rect 6918 636 7056 668
rect 7088 636 7332 668
rect 7364 636 7608 668
rect 7640 636 7884 668
rect 7916 636 8160 668
rect 8192 636 8202 668
rect 8472 636 8482 668
rect 8514 636 8524 668
rect 8744 636 8756 668
rect 8788 636 8800 668
rect 6918 600 6950 636
rect 6766 590 6950 600
rect 6766 552 6918 590
rect 6918 208 6950 218
rect 7194 590 7226 600
rect 7470 590 7502 600
rect 7457 289 7470 290
rect 7746 590 7778 600
rect 7502 289 7515 290
rect 7457 249 7466 289
rect 7506 249 7515 289
rect 7457 248 7470 249
rect 6734 148 6766 158
rect 6018 112 6078 144
rect 4862 44 4894 100
rect 5054 80 5112 112
rect 5144 80 5154 112
rect 5636 80 5646 112
rect 5678 80 5688 112
rect 6018 80 6032 112
rect 6064 80 6078 112
rect 7194 44 7226 218
rect 7502 248 7515 249
rect 7470 208 7502 218
rect 8022 590 8054 600
rect 8009 289 8022 290
rect 8298 590 8330 600
rect 8054 289 8067 290
rect 8009 249 8018 289
rect 8058 249 8067 289
rect 8009 248 8022 249
rect 7746 44 7778 218
rect 8054 248 8067 249
rect 8022 208 8054 218
rect 8400 590 8432 600
rect 8387 289 8400 290
rect 8564 590 8596 600
rect 8551 373 8564 374
rect 8668 590 8700 600
rect 8655 457 8668 458
rect 8744 542 8800 636
rect 8920 636 8932 668
rect 8964 636 8976 668
rect 8844 590 8876 600
rect 8743 541 8801 542
rect 8743 501 8752 541
rect 8792 501 8801 541
rect 8743 500 8801 501
rect 8700 457 8713 458
rect 8655 417 8664 457
rect 8704 417 8713 457
rect 8655 416 8668 417
rect 8596 373 8609 374
rect 8551 333 8560 373
rect 8600 333 8609 373
rect 8551 332 8564 333
rect 8432 289 8445 290
rect 8387 249 8396 289
rect 8436 249 8445 289
rect 8387 248 8400 249
rect 8298 44 8330 218
rect 8432 248 8445 249
rect 8400 208 8432 218
rect 8596 332 8609 333
rect 8564 208 8596 218
rect 8700 416 8713 417
rect 8831 289 8844 290
rect 8920 374 8976 636
rect 9256 654 9448 712
rect 9256 622 9266 654
rect 9438 622 9448 654
rect 9498 654 9690 712
rect 9498 622 9508 654
rect 9680 622 9690 654
rect 9818 654 10010 712
rect 9818 622 9828 654
rect 10000 622 10010 654
rect 10060 654 10252 712
rect 10060 622 10070 654
rect 10242 622 10252 654
rect 10488 630 10520 712
rect 9020 590 9052 600
rect 8919 373 8977 374
rect 8919 333 8928 373
rect 8968 333 8977 373
rect 8919 332 8977 333
rect 8876 289 8889 290
rect 8831 249 8840 289
rect 8880 249 8889 289
rect 8831 248 8844 249
rect 8668 208 8700 218
rect 8876 248 8889 249
rect 8844 208 8876 218
rect 9052 534 9192 566
rect 9224 534 9234 566
rect 9182 478 9234 534
rect 10274 534 10284 566
rect 10316 534 10326 566
rect 10274 478 10326 534
rect 9182 446 9266 478
rect 9438 446 9448 478
rect 9498 446 9508 478
rect 9680 446 9690 478
rect 9818 446 9828 478
rect 10000 446 10010 478
rect 10060 446 10070 478
rect 10242 446 10326 478
rect 9122 290 9154 300
rect 9398 290 9430 300
rect 9554 294 9606 446
rect 9818 294 9870 446
rect 10125 417 10134 446
rect 10174 417 10183 446
rect 10125 416 10183 417
rect 10345 373 10403 374
rect 10345 333 10354 373
rect 10394 333 10403 373
rect 10345 332 10403 333
rect 10358 330 10390 332
rect 9109 289 9122 290
rect 9154 289 9167 290
rect 9109 249 9118 289
rect 9158 249 9167 289
rect 9109 248 9122 249
rect 9020 208 9052 218
rect 9154 248 9167 249
rect 9247 205 9305 206
rect 9247 165 9256 205
rect 9296 165 9305 205
rect 9247 164 9305 165
rect 9122 148 9154 158
rect 9248 112 9304 164
rect 9248 80 9260 112
rect 9292 80 9304 112
rect 9498 262 9508 294
rect 9680 262 9690 294
rect 9728 262 9828 294
rect 10000 262 10010 294
rect 9551 249 9560 262
rect 9600 249 9609 262
rect 9551 248 9609 249
rect 9728 206 9780 262
rect 9728 174 9738 206
rect 9770 174 9780 206
rect 9398 44 9430 158
rect 10358 148 10390 158
rect 10488 148 10520 158
rect 11064 630 11096 712
rect 11064 148 11096 158
rect 10573 121 10631 144
rect 9498 86 9508 118
rect 9680 86 9690 118
rect 9498 44 9690 86
rect 9818 86 9828 118
rect 10000 86 10010 118
rect 9818 44 10010 86
rect 10573 81 10582 121
rect 10622 81 10631 121
rect 10573 80 10586 81
rect 10618 80 10631 81
rect 10914 112 10974 144
rect 10914 80 10928 112
rect 10960 80 10974 112
rect 0 16 11520 44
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
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11360 16
rect 11392 -16 11456 16
rect 11488 -16 11520 16
rect 0 -44 11520 -16
<< via1 >>
rect 2742 200 2782 205
rect 2742 168 2746 200
rect 2746 168 2778 200
rect 2778 168 2782 200
rect 2742 165 2782 168
rect 3268 501 3272 541
rect 3272 501 3304 541
rect 3304 501 3308 541
rect 3268 165 3308 205
rect 3984 417 3988 457
rect 3988 417 4020 457
rect 4020 417 4024 457
rect 3984 165 4024 205
rect 5050 333 5054 373
rect 5054 333 5086 373
rect 5086 333 5090 373
rect 4520 254 4560 289
rect 4520 249 4524 254
rect 4524 249 4556 254
rect 4556 249 4560 254
rect 4280 200 4320 205
rect 4280 168 4284 200
rect 4284 168 4316 200
rect 4316 168 4320 200
rect 4280 165 4320 168
rect 5750 417 5754 457
rect 5754 417 5786 457
rect 5786 417 5790 457
rect 5642 249 5646 289
rect 5646 249 5678 289
rect 5678 249 5682 289
rect 5750 165 5754 205
rect 5754 165 5786 205
rect 5786 165 5790 205
rect 7466 249 7470 289
rect 7470 249 7502 289
rect 7502 249 7506 289
rect 8018 249 8022 289
rect 8022 249 8054 289
rect 8054 249 8058 289
rect 8752 501 8792 541
rect 8664 417 8668 457
rect 8668 417 8700 457
rect 8700 417 8704 457
rect 8560 333 8564 373
rect 8564 333 8596 373
rect 8596 333 8600 373
rect 8396 249 8400 289
rect 8400 249 8432 289
rect 8432 249 8436 289
rect 8928 333 8968 373
rect 8840 249 8844 289
rect 8844 249 8876 289
rect 8876 249 8880 289
rect 10134 446 10174 457
rect 10134 417 10174 446
rect 10354 333 10394 373
rect 9118 249 9122 289
rect 9122 249 9154 289
rect 9154 249 9158 289
rect 9256 165 9296 205
rect 9560 262 9600 289
rect 9560 249 9600 262
rect 10582 112 10622 121
rect 10582 81 10586 112
rect 10586 81 10618 112
rect 10618 81 10622 112
<< metal2 >>
rect 2742 541 2782 542
rect 3259 541 3317 542
rect 8743 541 8801 542
rect 2733 501 3268 541
rect 3308 501 8752 541
rect 8792 501 8801 541
rect 2742 206 2782 501
rect 3259 500 3317 501
rect 8743 500 8801 501
rect 3975 457 4033 458
rect 5741 457 5799 458
rect 3975 417 3984 457
rect 4024 417 5750 457
rect 5790 417 5799 457
rect 3975 416 4033 417
rect 5741 416 5799 417
rect 8655 457 8713 458
rect 10125 457 10183 458
rect 8655 417 8664 457
rect 8704 417 10134 457
rect 10174 417 10183 457
rect 8655 416 8713 417
rect 10125 416 10183 417
rect 5041 373 5099 374
rect 8551 373 8609 374
rect 8919 373 8977 374
rect 10345 373 10403 374
rect 5041 333 5050 373
rect 5090 333 8560 373
rect 8600 333 8928 373
rect 8968 333 10354 373
rect 10394 333 10403 373
rect 5041 332 5099 333
rect 8551 332 8609 333
rect 8919 332 8977 333
rect 10345 332 10403 333
rect 4511 289 4569 290
rect 5633 289 5691 290
rect 4511 249 4520 289
rect 4560 249 5642 289
rect 5682 249 5691 289
rect 4511 248 4569 249
rect 5633 248 5691 249
rect 7457 289 7515 290
rect 8009 289 8067 290
rect 8387 289 8445 290
rect 7457 249 7466 289
rect 7506 249 8018 289
rect 8058 249 8396 289
rect 8436 249 8445 289
rect 7457 248 7515 249
rect 8009 248 8067 249
rect 8387 248 8445 249
rect 8831 289 8889 290
rect 9109 289 9167 290
rect 8831 249 8840 289
rect 8880 249 9118 289
rect 9158 249 9167 289
rect 8831 248 8889 249
rect 9109 248 9167 249
rect 9551 289 9609 290
rect 9551 249 9560 289
rect 9600 249 9609 289
rect 9551 248 9609 249
rect 2733 205 2791 206
rect 2733 165 2742 205
rect 2782 165 2791 205
rect 2733 164 2791 165
rect 3259 205 3317 206
rect 3975 205 4033 206
rect 4271 205 4329 206
rect 3259 165 3268 205
rect 3308 165 3984 205
rect 4024 165 4280 205
rect 4320 165 4329 205
rect 3259 164 3317 165
rect 3975 164 4033 165
rect 4271 164 4329 165
rect 5741 205 5799 206
rect 9247 205 9305 206
rect 5741 165 5750 205
rect 5790 165 9256 205
rect 9296 165 9305 205
rect 5741 164 5799 165
rect 9247 164 9305 165
rect 9560 121 9600 248
rect 10573 121 10631 122
rect 9551 81 10582 121
rect 10622 81 10631 121
rect 9560 80 9600 81
rect 10573 80 10631 81
<< labels >>
flabel metal1 0 712 11520 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional abutment
flabel metal1 0 -44 11520 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional abutment
flabel metal1 6018 80 6078 144 0 FreeSans 160 0 0 0 IREF
port 1 nsew signal input
flabel metal1 7364 636 7422 668 0 FreeSans 160 0 0 0 VBN
port 2 nsew signal input
flabel metal1 10914 80 10974 144 0 FreeSans 160 0 0 0 VBP
port 3 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 11520 756
string generated_by mag/fothar_mcml_bias_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_DEEPNBLK -48 120 11568 962
<< end >>
