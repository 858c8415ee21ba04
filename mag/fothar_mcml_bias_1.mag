magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797775182
<< checkpaint >>
rect -2048 -2044 15296 2834
<< nwell >>
rect -48 678 13296 834
rect 4108 333 8882 678
rect 10764 370 13296 678
rect 11866 350 13296 370
rect 11866 278 12936 350
<< nmos >>
rect 2948 284 3148 604
rect 3224 284 3250 604
rect 3326 284 3352 604
rect 3428 284 3628 604
rect 3704 284 3904 604
rect 3940 284 3966 604
rect 9012 204 9212 604
rect 9288 204 9488 604
rect 9564 204 9764 604
rect 9942 404 9968 604
rect 10004 404 10030 604
rect 10090 254 10116 604
rect 10296 204 10396 604
rect 10472 204 10572 604
rect 10750 144 10950 304
rect 4244 96 4844 136
rect 11068 140 11268 240
rect 11388 140 11588 240
<< pmos >>
rect 4238 560 4638 660
rect 4816 460 5216 660
rect 5292 460 5692 660
rect 5768 460 6168 660
rect 6244 460 6644 660
rect 6822 460 7222 660
rect 7298 460 7698 660
rect 7876 395 8276 660
rect 8352 395 8752 660
rect 10826 500 11026 600
rect 11068 500 11268 600
rect 11388 500 11588 600
rect 11630 500 11830 600
rect 12006 340 12806 660
rect 12910 560 12936 660
rect 13114 460 13154 660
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
rect 8944 590 9012 604
rect 3966 284 4034 298
rect 8944 218 8958 590
rect 8990 218 9012 590
rect 8944 204 9012 218
rect 9212 590 9288 604
rect 9212 218 9234 590
rect 9266 218 9288 590
rect 9212 204 9288 218
rect 9488 590 9564 604
rect 9488 218 9510 590
rect 9542 218 9564 590
rect 9488 204 9564 218
rect 9764 590 9832 604
rect 9764 218 9786 590
rect 9818 218 9832 590
rect 9874 590 9942 604
rect 9874 418 9888 590
rect 9920 418 9942 590
rect 9874 404 9942 418
rect 9968 404 10004 604
rect 10030 404 10090 604
rect 10044 254 10090 404
rect 10116 590 10184 604
rect 10116 268 10138 590
rect 10170 268 10184 590
rect 10116 254 10184 268
rect 10228 590 10296 604
rect 10228 218 10242 590
rect 10274 218 10296 590
rect 9764 204 9832 218
rect 10228 204 10296 218
rect 10396 590 10472 604
rect 10396 218 10418 590
rect 10450 218 10472 590
rect 10396 204 10472 218
rect 10572 590 10640 604
rect 10572 218 10594 590
rect 10626 218 10640 590
rect 10572 204 10640 218
rect 10682 290 10750 304
rect 4170 136 4230 146
rect 10682 158 10696 290
rect 10728 158 10750 290
rect 4858 136 4918 146
rect 10682 144 10750 158
rect 10950 290 11018 304
rect 10950 158 10972 290
rect 11004 158 11018 290
rect 11068 294 11268 308
rect 11068 262 11082 294
rect 11254 262 11268 294
rect 11068 240 11268 262
rect 11388 294 11588 308
rect 11388 262 11402 294
rect 11574 262 11588 294
rect 11388 240 11588 262
rect 10950 144 11018 158
rect 4170 132 4244 136
rect 4170 100 4184 132
rect 4216 100 4244 132
rect 4170 96 4244 100
rect 4844 132 4918 136
rect 4844 100 4872 132
rect 4904 100 4918 132
rect 4844 96 4918 100
rect 4170 86 4230 96
rect 4858 86 4918 96
rect 11068 118 11268 140
rect 11068 86 11082 118
rect 11254 86 11268 118
rect 11068 72 11268 86
rect 11388 118 11588 140
rect 11388 86 11402 118
rect 11574 86 11588 118
rect 11388 72 11588 86
<< pdiff >>
rect 4170 646 4238 660
rect 4170 574 4184 646
rect 4216 574 4238 646
rect 4170 560 4238 574
rect 4638 646 4706 660
rect 4638 574 4660 646
rect 4692 574 4706 646
rect 4638 560 4706 574
rect 4748 646 4816 660
rect 4748 474 4762 646
rect 4794 474 4816 646
rect 4748 460 4816 474
rect 5216 646 5292 660
rect 5216 474 5238 646
rect 5270 474 5292 646
rect 5216 460 5292 474
rect 5692 646 5768 660
rect 5692 474 5714 646
rect 5746 474 5768 646
rect 5692 460 5768 474
rect 6168 646 6244 660
rect 6168 474 6190 646
rect 6222 474 6244 646
rect 6168 460 6244 474
rect 6644 646 6712 660
rect 6644 474 6666 646
rect 6698 474 6712 646
rect 6644 460 6712 474
rect 6754 646 6822 660
rect 6754 474 6768 646
rect 6800 474 6822 646
rect 6754 460 6822 474
rect 7222 646 7298 660
rect 7222 474 7244 646
rect 7276 474 7298 646
rect 7222 460 7298 474
rect 7698 646 7766 660
rect 7698 474 7720 646
rect 7752 474 7766 646
rect 7698 460 7766 474
rect 7808 646 7876 660
rect 7808 409 7822 646
rect 7854 409 7876 646
rect 7808 395 7876 409
rect 8276 646 8352 660
rect 8276 409 8298 646
rect 8330 409 8352 646
rect 8276 395 8352 409
rect 8752 646 8820 660
rect 8752 409 8774 646
rect 8806 409 8820 646
rect 10826 654 11026 668
rect 10826 622 10840 654
rect 11012 622 11026 654
rect 8752 395 8820 409
rect 10826 600 11026 622
rect 11068 654 11268 668
rect 11068 622 11082 654
rect 11254 622 11268 654
rect 11068 600 11268 622
rect 11388 654 11588 668
rect 11388 622 11402 654
rect 11574 622 11588 654
rect 11388 600 11588 622
rect 11630 654 11830 668
rect 13186 660 13222 684
rect 11630 622 11644 654
rect 11816 622 11830 654
rect 11630 600 11830 622
rect 11938 646 12006 660
rect 10826 478 11026 500
rect 10826 446 10840 478
rect 11012 446 11026 478
rect 10826 432 11026 446
rect 11068 478 11268 500
rect 11068 446 11082 478
rect 11254 446 11268 478
rect 11068 432 11268 446
rect 11388 478 11588 500
rect 11388 446 11402 478
rect 11574 446 11588 478
rect 11388 432 11588 446
rect 11630 478 11830 500
rect 11630 446 11644 478
rect 11816 446 11830 478
rect 11630 432 11830 446
rect 11938 354 11952 646
rect 11984 354 12006 646
rect 11938 340 12006 354
rect 12806 646 12910 660
rect 12806 354 12828 646
rect 12860 560 12910 646
rect 12936 646 13004 660
rect 12936 574 12958 646
rect 12990 574 13004 646
rect 12936 560 13004 574
rect 13046 646 13114 660
rect 12860 354 12874 560
rect 12806 340 12874 354
rect 13046 474 13060 646
rect 13092 474 13114 646
rect 13046 460 13114 474
rect 13154 646 13222 660
rect 13154 474 13176 646
rect 13208 474 13222 646
rect 13154 460 13222 474
rect 13186 436 13222 460
<< ndiffc >>
rect 2894 298 2926 590
rect 3170 298 3202 590
rect 3272 298 3304 590
rect 3374 298 3406 590
rect 3650 298 3682 590
rect 3988 298 4020 590
rect 8958 218 8990 590
rect 9234 218 9266 590
rect 9510 218 9542 590
rect 9786 218 9818 590
rect 9888 418 9920 590
rect 10138 268 10170 590
rect 10242 218 10274 590
rect 10418 218 10450 590
rect 10594 218 10626 590
rect 10696 158 10728 290
rect 10972 158 11004 290
rect 11082 262 11254 294
rect 11402 262 11574 294
rect 4184 100 4216 132
rect 4872 100 4904 132
rect 11082 86 11254 118
rect 11402 86 11574 118
<< pdiffc >>
rect 4184 574 4216 646
rect 4660 574 4692 646
rect 4762 474 4794 646
rect 5238 474 5270 646
rect 5714 474 5746 646
rect 6190 474 6222 646
rect 6666 474 6698 646
rect 6768 474 6800 646
rect 7244 474 7276 646
rect 7720 474 7752 646
rect 7822 409 7854 646
rect 8298 409 8330 646
rect 8774 409 8806 646
rect 10840 622 11012 654
rect 11082 622 11254 654
rect 11402 622 11574 654
rect 11644 622 11816 654
rect 10840 446 11012 478
rect 11082 446 11254 478
rect 11402 446 11574 478
rect 11644 446 11816 478
rect 11952 354 11984 646
rect 12828 354 12860 646
rect 12958 574 12990 646
rect 13060 474 13092 646
rect 13176 474 13208 646
<< psubdiff >>
rect 0 16 13248 30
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
rect 11488 -16 11552 16
rect 11584 -16 11648 16
rect 11680 -16 11744 16
rect 11776 -16 11840 16
rect 11872 -16 11936 16
rect 11968 -16 12032 16
rect 12064 -16 12128 16
rect 12160 -16 12224 16
rect 12256 -16 12320 16
rect 12352 -16 12416 16
rect 12448 -16 12512 16
rect 12544 -16 12608 16
rect 12640 -16 12704 16
rect 12736 -16 12800 16
rect 12832 -16 12896 16
rect 12928 -16 12992 16
rect 13024 -16 13088 16
rect 13120 -16 13184 16
rect 13216 -16 13248 16
rect 0 -30 13248 -16
<< nsubdiff >>
rect 0 772 13248 786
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
rect 11488 740 11552 772
rect 11584 740 11648 772
rect 11680 740 11744 772
rect 11776 740 11840 772
rect 11872 740 11936 772
rect 11968 740 12032 772
rect 12064 740 12128 772
rect 12160 740 12224 772
rect 12256 740 12320 772
rect 12352 740 12416 772
rect 12448 740 12512 772
rect 12544 740 12608 772
rect 12640 740 12704 772
rect 12736 740 12800 772
rect 12832 740 12896 772
rect 12928 740 12992 772
rect 13024 740 13088 772
rect 13120 740 13184 772
rect 13216 740 13248 772
rect 0 726 13248 740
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
rect 11552 -16 11584 16
rect 11648 -16 11680 16
rect 11744 -16 11776 16
rect 11840 -16 11872 16
rect 11936 -16 11968 16
rect 12032 -16 12064 16
rect 12128 -16 12160 16
rect 12224 -16 12256 16
rect 12320 -16 12352 16
rect 12416 -16 12448 16
rect 12512 -16 12544 16
rect 12608 -16 12640 16
rect 12704 -16 12736 16
rect 12800 -16 12832 16
rect 12896 -16 12928 16
rect 12992 -16 13024 16
rect 13088 -16 13120 16
rect 13184 -16 13216 16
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
rect 11552 740 11584 772
rect 11648 740 11680 772
rect 11744 740 11776 772
rect 11840 740 11872 772
rect 11936 740 11968 772
rect 12032 740 12064 772
rect 12128 740 12160 772
rect 12224 740 12256 772
rect 12320 740 12352 772
rect 12416 740 12448 772
rect 12512 740 12544 772
rect 12608 740 12640 772
rect 12704 740 12736 772
rect 12800 740 12832 772
rect 12896 740 12928 772
rect 12992 740 13024 772
rect 13088 740 13120 772
rect 13184 740 13216 772
<< poly >>
rect 3018 668 3078 682
rect 120 608 206 642
rect 120 576 134 608
rect 166 576 206 608
rect 120 542 206 576
rect 2656 608 2742 642
rect 3018 640 3032 668
rect 2656 576 2696 608
rect 2728 576 2742 608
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
rect 4238 660 4638 696
rect 4816 660 5216 696
rect 5292 660 5692 696
rect 5768 660 6168 696
rect 6244 660 6644 696
rect 6822 660 7222 696
rect 7298 660 7698 696
rect 7876 660 8276 696
rect 8352 660 8752 696
rect 9082 668 9142 682
rect 3820 636 3904 640
rect 3704 604 3904 636
rect 3940 604 3966 640
rect 2656 542 2742 576
rect 120 472 206 506
rect 120 440 134 472
rect 166 440 206 472
rect 120 406 206 440
rect 2656 472 2742 506
rect 2656 440 2696 472
rect 2728 440 2742 472
rect 2656 406 2742 440
rect 120 336 206 370
rect 120 304 134 336
rect 166 304 206 336
rect 120 270 206 304
rect 2656 336 2742 370
rect 2656 304 2696 336
rect 2728 304 2742 336
rect 2656 270 2742 304
rect 4238 388 4638 560
rect 4816 388 5216 460
rect 5292 388 5692 460
rect 5768 388 6168 460
rect 6244 388 6644 460
rect 4238 374 6644 388
rect 4238 342 5238 374
rect 5270 342 6644 374
rect 4238 328 6644 342
rect 6822 381 7222 460
rect 7298 381 7698 460
rect 9082 640 9096 668
rect 9012 636 9096 640
rect 9128 640 9142 668
rect 9358 668 9418 682
rect 9358 640 9372 668
rect 9128 636 9212 640
rect 9012 604 9212 636
rect 9288 636 9372 640
rect 9404 640 9418 668
rect 9634 668 9694 682
rect 9634 640 9648 668
rect 9404 636 9488 640
rect 9288 604 9488 636
rect 9564 636 9648 640
rect 9680 640 9694 668
rect 9942 668 10116 682
rect 9680 636 9764 640
rect 9564 604 9764 636
rect 9942 636 10013 668
rect 10045 636 10116 668
rect 10316 668 10376 682
rect 10316 640 10330 668
rect 9942 618 10116 636
rect 9942 604 9968 618
rect 10004 604 10030 618
rect 10090 604 10116 618
rect 10296 636 10330 640
rect 10362 640 10376 668
rect 10492 668 10552 682
rect 10492 640 10506 668
rect 10362 636 10396 640
rect 10296 604 10396 636
rect 10472 636 10506 640
rect 10538 640 10552 668
rect 10538 636 10572 640
rect 10472 604 10572 636
rect 7876 381 8276 395
rect 8352 381 8752 395
rect 6822 367 8752 381
rect 6822 335 7244 367
rect 7276 335 8752 367
rect 6822 321 8752 335
rect 2948 248 3148 284
rect 3224 266 3250 284
rect 3326 266 3352 284
rect 3224 252 3352 266
rect 120 200 206 234
rect 120 168 134 200
rect 166 168 206 200
rect 120 134 206 168
rect 2656 200 2742 234
rect 3224 220 3272 252
rect 3304 220 3352 252
rect 3428 248 3628 284
rect 3704 248 3904 284
rect 3940 266 3966 284
rect 3940 252 4034 266
rect 3224 206 3352 220
rect 3940 220 3988 252
rect 4020 220 4034 252
rect 3940 206 4034 220
rect 2656 168 2696 200
rect 2728 168 2742 200
rect 4280 200 4340 214
rect 9942 368 9968 404
rect 10004 368 10030 404
rect 10090 218 10116 254
rect 12006 660 12806 696
rect 12910 660 12936 696
rect 13114 660 13154 696
rect 10752 566 10826 600
rect 10752 534 10766 566
rect 10798 534 10826 566
rect 10752 500 10826 534
rect 11026 500 11068 600
rect 11268 500 11304 600
rect 11352 500 11388 600
rect 11588 500 11630 600
rect 11830 566 11904 600
rect 11830 534 11858 566
rect 11890 534 11904 566
rect 11830 500 11904 534
rect 10750 304 10950 340
rect 12006 326 12806 340
rect 12910 326 12936 560
rect 13114 426 13154 460
rect 13104 412 13164 426
rect 13104 380 13118 412
rect 13150 380 13164 412
rect 13104 366 13164 380
rect 12006 312 12936 326
rect 4280 172 4294 200
rect 2656 134 2742 168
rect 4244 168 4294 172
rect 4326 172 4340 200
rect 4326 168 4844 172
rect 9012 168 9212 204
rect 9288 168 9488 204
rect 9564 168 9764 204
rect 10296 168 10396 204
rect 10472 168 10572 204
rect 4244 136 4844 168
rect 12006 280 12368 312
rect 12400 280 12936 312
rect 12006 266 12936 280
rect 10750 112 10950 144
rect 11032 140 11068 240
rect 11268 206 11388 240
rect 11268 174 11312 206
rect 11344 174 11388 206
rect 11268 140 11388 174
rect 11588 140 11624 240
rect 10750 108 10834 112
rect 4244 60 4844 96
rect 10820 80 10834 108
rect 10866 108 10950 112
rect 10866 80 10880 108
rect 10820 66 10880 80
<< polycont >>
rect 134 576 166 608
rect 2696 576 2728 608
rect 3032 636 3064 668
rect 3512 636 3544 668
rect 3788 636 3820 668
rect 134 440 166 472
rect 2696 440 2728 472
rect 134 304 166 336
rect 2696 304 2728 336
rect 5238 342 5270 374
rect 9096 636 9128 668
rect 9372 636 9404 668
rect 9648 636 9680 668
rect 10013 636 10045 668
rect 10330 636 10362 668
rect 10506 636 10538 668
rect 7244 335 7276 367
rect 134 168 166 200
rect 3272 220 3304 252
rect 3988 220 4020 252
rect 2696 168 2728 200
rect 10766 534 10798 566
rect 11858 534 11890 566
rect 13118 380 13150 412
rect 4294 168 4326 200
rect 12368 280 12400 312
rect 11312 174 11344 206
rect 10834 80 10866 112
<< ppolyres >>
rect 206 542 2656 642
rect 206 406 2656 506
rect 206 270 2656 370
rect 206 134 2656 234
<< metal1 >>
rect 0 772 13248 800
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
rect 11488 740 11552 772
rect 11584 740 11648 772
rect 11680 740 11744 772
rect 11776 740 11840 772
rect 11872 740 11936 772
rect 11968 740 12032 772
rect 12064 740 12128 772
rect 12160 740 12224 772
rect 12256 740 12320 772
rect 12352 740 12416 772
rect 12448 740 12512 772
rect 12544 740 12608 772
rect 12640 740 12704 772
rect 12736 740 12800 772
rect 12832 740 12896 772
rect 12928 740 12992 772
rect 13024 740 13088 772
rect 13120 740 13184 772
rect 13216 740 13248 772
rect 0 712 13248 740
rect 2686 608 2738 712
rect 3022 636 3032 668
rect 3064 636 3512 668
rect 3544 636 3788 668
rect 3820 636 4020 668
rect 124 576 134 608
rect 166 576 176 608
rect 2686 576 2696 608
rect 2728 576 2738 608
rect 2894 590 2926 600
rect 124 472 176 576
rect 124 440 134 472
rect 166 440 176 472
rect 2686 440 2696 472
rect 2728 440 2738 472
rect 2686 336 2738 440
rect 124 304 134 336
rect 166 304 176 336
rect 2686 304 2696 336
rect 2728 304 2738 336
rect 124 200 176 304
rect 124 168 134 200
rect 166 168 176 200
rect 2683 205 2741 229
rect 2683 165 2692 205
rect 2732 165 2741 205
rect 2683 164 2741 165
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
rect 4184 646 4216 656
rect 4020 457 4033 458
rect 3975 417 3984 457
rect 4024 417 4033 457
rect 3975 416 3988 417
rect 3650 44 3682 298
rect 4020 416 4033 417
rect 3988 288 4020 298
rect 3978 220 3988 252
rect 4020 220 4030 252
rect 3978 206 4030 220
rect 3975 205 4033 206
rect 3975 165 3984 205
rect 4024 165 4033 205
rect 3975 164 4033 165
rect 4184 200 4216 574
rect 4660 646 4692 712
rect 4660 564 4692 574
rect 4762 646 4794 712
rect 4762 464 4794 474
rect 5238 646 5270 656
rect 5238 390 5270 474
rect 5714 646 5746 712
rect 5714 464 5746 474
rect 6190 646 6222 656
rect 6190 458 6222 474
rect 6666 646 6698 712
rect 6666 464 6698 474
rect 6768 646 6800 712
rect 6768 464 6800 474
rect 7244 646 7276 656
rect 6177 457 6235 458
rect 6177 417 6186 457
rect 6226 417 6235 457
rect 6177 416 6235 417
rect 5224 374 5284 390
rect 5224 342 5238 374
rect 5270 342 5284 374
rect 5224 326 5284 342
rect 6190 206 6222 416
rect 7244 383 7276 474
rect 7720 646 7752 712
rect 7720 464 7752 474
rect 7822 646 7854 712
rect 7822 399 7854 409
rect 8298 646 8330 656
rect 7230 367 7290 383
rect 7230 335 7244 367
rect 7276 335 7290 367
rect 7230 319 7290 335
rect 8298 276 8330 409
rect 8774 646 8806 712
rect 10003 668 10055 712
rect 8774 399 8806 409
rect 8958 636 9096 668
rect 9128 636 9372 668
rect 9404 636 9648 668
rect 9680 636 9690 668
rect 10003 636 10013 668
rect 10045 636 10055 668
rect 10318 636 10330 668
rect 10362 636 10374 668
rect 8958 590 8990 636
rect 8298 244 8958 276
rect 8958 208 8990 218
rect 9234 590 9266 600
rect 9510 590 9542 600
rect 9497 289 9510 290
rect 9786 590 9818 600
rect 9542 289 9555 290
rect 9497 249 9506 289
rect 9546 249 9555 289
rect 9497 248 9510 249
rect 4281 205 4339 206
rect 4281 200 4290 205
rect 4184 168 4290 200
rect 4184 132 4216 168
rect 4281 165 4290 168
rect 4330 165 4339 205
rect 4281 164 4339 165
rect 6177 205 6235 206
rect 6177 165 6186 205
rect 6226 165 6235 205
rect 6177 164 6235 165
rect 4174 100 4184 132
rect 4216 100 4226 132
rect 4862 100 4872 132
rect 4904 100 4914 132
rect 4872 44 4904 100
rect 9234 44 9266 218
rect 9542 248 9555 249
rect 9510 208 9542 218
rect 9888 590 9920 600
rect 9888 290 9920 418
rect 10138 590 10170 600
rect 10125 373 10138 374
rect 10242 590 10274 600
rect 10229 457 10242 458
rect 10318 542 10374 636
rect 10494 636 10506 668
rect 10538 636 10550 668
rect 10418 590 10450 600
rect 10317 541 10375 542
rect 10317 501 10326 541
rect 10366 501 10375 541
rect 10317 500 10375 501
rect 10274 457 10287 458
rect 10229 417 10238 457
rect 10278 417 10287 457
rect 10229 416 10242 417
rect 10170 373 10183 374
rect 10125 333 10134 373
rect 10174 333 10183 373
rect 10125 332 10138 333
rect 9875 289 9933 290
rect 9875 249 9884 289
rect 9924 249 9933 289
rect 10170 332 10183 333
rect 10138 258 10170 268
rect 9875 248 9933 249
rect 9786 44 9818 218
rect 10274 416 10287 417
rect 10405 289 10418 290
rect 10494 374 10550 636
rect 10830 654 11022 712
rect 10830 622 10840 654
rect 11012 622 11022 654
rect 11072 654 11264 712
rect 11072 622 11082 654
rect 11254 622 11264 654
rect 11392 654 11584 712
rect 11392 622 11402 654
rect 11574 622 11584 654
rect 11634 654 11826 712
rect 11634 622 11644 654
rect 11816 622 11826 654
rect 11952 646 11984 712
rect 10594 590 10626 600
rect 10493 373 10551 374
rect 10493 333 10502 373
rect 10542 333 10551 373
rect 10493 332 10551 333
rect 10450 289 10463 290
rect 10405 249 10414 289
rect 10454 249 10463 289
rect 10405 248 10418 249
rect 10242 208 10274 218
rect 10450 248 10463 249
rect 10418 208 10450 218
rect 10626 534 10766 566
rect 10798 534 10808 566
rect 10756 478 10808 534
rect 11848 534 11858 566
rect 11890 534 11900 566
rect 11848 478 11900 534
rect 10756 446 10840 478
rect 11012 446 11022 478
rect 11072 446 11082 478
rect 11254 446 11264 478
rect 11392 446 11402 478
rect 11574 446 11584 478
rect 11634 446 11644 478
rect 11816 446 11900 478
rect 10696 290 10728 300
rect 10972 290 11004 300
rect 11128 294 11180 446
rect 11392 294 11444 446
rect 11699 417 11708 446
rect 11748 417 11757 446
rect 11699 416 11757 417
rect 11952 344 11984 354
rect 12828 646 12860 712
rect 12958 646 12990 656
rect 13060 646 13092 656
rect 12990 600 13060 632
rect 12958 564 12990 574
rect 13060 427 13092 474
rect 13176 646 13208 712
rect 13176 464 13208 474
rect 13060 412 13164 427
rect 13060 380 13118 412
rect 13150 380 13164 412
rect 13060 374 13164 380
rect 12828 344 12860 354
rect 13047 373 13164 374
rect 13047 333 13056 373
rect 13096 365 13164 373
rect 13096 333 13105 365
rect 13047 332 13105 333
rect 12354 312 12414 328
rect 10683 289 10696 290
rect 10728 289 10741 290
rect 10683 249 10692 289
rect 10732 249 10741 289
rect 10683 248 10696 249
rect 10594 208 10626 218
rect 10728 248 10741 249
rect 10821 205 10879 206
rect 10821 165 10830 205
rect 10870 165 10879 205
rect 10821 164 10879 165
rect 10696 148 10728 158
rect 10822 112 10878 164
rect 10822 80 10834 112
rect 10866 80 10878 112
rect 11072 262 11082 294
rect 11254 262 11264 294
rect 11302 262 11402 294
rect 11574 262 11584 294
rect 12354 280 12368 312
rect 12400 280 12414 312
rect 11125 249 11134 262
rect 11174 249 11183 262
rect 11125 248 11183 249
rect 11302 206 11354 262
rect 11302 174 11312 206
rect 11344 174 11354 206
rect 10972 44 11004 158
rect 12354 121 12414 280
rect 11072 86 11082 118
rect 11254 86 11264 118
rect 11072 44 11264 86
rect 11392 86 11402 118
rect 11574 86 11584 118
rect 11392 44 11584 86
rect 12354 81 12364 121
rect 12404 81 12414 121
rect 12354 80 12414 81
rect 0 16 13248 44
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
rect 11488 -16 11552 16
rect 11584 -16 11648 16
rect 11680 -16 11744 16
rect 11776 -16 11840 16
rect 11872 -16 11936 16
rect 11968 -16 12032 16
rect 12064 -16 12128 16
rect 12160 -16 12224 16
rect 12256 -16 12320 16
rect 12352 -16 12416 16
rect 12448 -16 12512 16
rect 12544 -16 12608 16
rect 12640 -16 12704 16
rect 12736 -16 12800 16
rect 12832 -16 12896 16
rect 12928 -16 12992 16
rect 13024 -16 13088 16
rect 13120 -16 13184 16
rect 13216 -16 13248 16
rect 0 -44 13248 -16
<< via1 >>
rect 2692 200 2732 205
rect 2692 168 2696 200
rect 2696 168 2728 200
rect 2728 168 2732 200
rect 2692 165 2732 168
rect 3268 501 3272 541
rect 3272 501 3304 541
rect 3304 501 3308 541
rect 3268 165 3308 205
rect 3984 417 3988 457
rect 3988 417 4020 457
rect 4020 417 4024 457
rect 3984 165 4024 205
rect 6186 417 6226 457
rect 9506 249 9510 289
rect 9510 249 9542 289
rect 9542 249 9546 289
rect 4290 200 4330 205
rect 4290 168 4294 200
rect 4294 168 4326 200
rect 4326 168 4330 200
rect 4290 165 4330 168
rect 6186 165 6226 205
rect 10326 501 10366 541
rect 10238 417 10242 457
rect 10242 417 10274 457
rect 10274 417 10278 457
rect 10134 333 10138 373
rect 10138 333 10170 373
rect 10170 333 10174 373
rect 9884 249 9924 289
rect 10502 333 10542 373
rect 10414 249 10418 289
rect 10418 249 10450 289
rect 10450 249 10454 289
rect 11708 446 11748 457
rect 11708 417 11748 446
rect 13056 333 13096 373
rect 10692 249 10696 289
rect 10696 249 10728 289
rect 10728 249 10732 289
rect 10830 165 10870 205
rect 11134 262 11174 289
rect 11134 249 11174 262
rect 12364 81 12404 121
<< metal2 >>
rect 2692 541 2732 542
rect 3259 541 3317 542
rect 10317 541 10375 542
rect 2683 501 3268 541
rect 3308 501 10326 541
rect 10366 501 10375 541
rect 2692 206 2732 501
rect 3259 500 3317 501
rect 10317 500 10375 501
rect 3975 457 4033 458
rect 6177 457 6235 458
rect 3975 417 3984 457
rect 4024 417 6186 457
rect 6226 417 6235 457
rect 3975 416 4033 417
rect 6177 416 6235 417
rect 10229 457 10287 458
rect 11699 457 11757 458
rect 10229 417 10238 457
rect 10278 417 11708 457
rect 11748 417 11757 457
rect 10229 416 10287 417
rect 11699 416 11757 417
rect 10125 373 10183 374
rect 10493 373 10551 374
rect 13047 373 13105 374
rect 10125 333 10134 373
rect 10174 333 10502 373
rect 10542 333 13056 373
rect 13096 333 13105 373
rect 10125 332 10183 333
rect 10493 332 10551 333
rect 13047 332 13105 333
rect 9497 289 9555 290
rect 9875 289 9933 290
rect 9497 249 9506 289
rect 9546 249 9884 289
rect 9924 249 9933 289
rect 9497 248 9555 249
rect 9875 248 9933 249
rect 10405 289 10463 290
rect 10683 289 10741 290
rect 10405 249 10414 289
rect 10454 249 10692 289
rect 10732 249 10741 289
rect 10405 248 10463 249
rect 10683 248 10741 249
rect 11125 289 11183 290
rect 11125 249 11134 289
rect 11174 249 11183 289
rect 11125 248 11183 249
rect 2683 205 2741 206
rect 2683 165 2692 205
rect 2732 165 2741 205
rect 2683 164 2741 165
rect 3259 205 3317 206
rect 3975 205 4033 206
rect 4281 205 4339 206
rect 3259 165 3268 205
rect 3308 165 3984 205
rect 4024 165 4290 205
rect 4330 165 4339 205
rect 3259 164 3317 165
rect 3975 164 4033 165
rect 4281 164 4339 165
rect 6177 205 6235 206
rect 10821 205 10879 206
rect 6177 165 6186 205
rect 6226 165 10830 205
rect 10870 165 10879 205
rect 6177 164 6235 165
rect 10821 164 10879 165
rect 11134 121 11174 248
rect 12355 121 12413 122
rect 11125 81 12364 121
rect 12404 81 12413 121
rect 11134 80 11174 81
rect 12355 80 12413 81
<< labels >>
flabel metal1 0 712 13248 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional abutment
flabel metal1 0 -44 13248 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional abutment
flabel metal1 5224 326 5284 390 0 FreeSans 160 0 0 0 IREF
port 1 nsew signal input
flabel metal1 7230 319 7290 383 0 FreeSans 160 0 0 0 ITAIL
port 2 nsew signal input
flabel metal1 9404 636 9438 668 0 FreeSans 160 0 0 0 VBN
port 3 nsew signal output
flabel metal1 12354 264 12414 328 0 FreeSans 160 0 0 0 VBP
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 13248 756
string generated_by mag/fothar_mcml_bias_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
