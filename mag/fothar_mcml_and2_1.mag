magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797737148
<< checkpaint >>
rect -2048 -2044 5024 2834
<< nwell >>
rect -48 650 2736 834
rect 1948 350 2736 650
rect 1948 198 2364 350
<< nmos >>
rect 178 96 204 496
rect 280 96 306 496
rect 382 96 408 496
rect 484 96 510 496
rect 586 96 612 496
rect 790 96 990 496
rect 1066 96 1266 496
rect 1342 96 1542 496
rect 1618 96 1818 496
<< pmos >>
rect 2078 260 2118 660
rect 2194 260 2234 660
rect 2466 460 2492 660
rect 2568 460 2594 660
<< ndiff >>
rect 110 482 178 496
rect 110 110 124 482
rect 156 110 178 482
rect 110 96 178 110
rect 204 482 280 496
rect 204 110 226 482
rect 258 110 280 482
rect 204 96 280 110
rect 306 482 382 496
rect 306 110 328 482
rect 360 110 382 482
rect 306 96 382 110
rect 408 482 484 496
rect 408 110 430 482
rect 462 110 484 482
rect 408 96 484 110
rect 510 482 586 496
rect 510 110 532 482
rect 564 110 586 482
rect 510 96 586 110
rect 612 482 680 496
rect 612 110 634 482
rect 666 110 680 482
rect 612 96 680 110
rect 722 482 790 496
rect 722 110 736 482
rect 768 110 790 482
rect 722 96 790 110
rect 990 482 1066 496
rect 990 110 1012 482
rect 1044 110 1066 482
rect 990 96 1066 110
rect 1266 482 1342 496
rect 1266 110 1288 482
rect 1320 110 1342 482
rect 1266 96 1342 110
rect 1542 482 1618 496
rect 1542 110 1564 482
rect 1596 110 1618 482
rect 1542 96 1618 110
rect 1818 482 1886 496
rect 1818 110 1840 482
rect 1872 110 1886 482
rect 1818 96 1886 110
<< pdiff >>
rect 2626 660 2662 684
rect 2010 646 2078 660
rect 2010 274 2024 646
rect 2056 274 2078 646
rect 2010 260 2078 274
rect 2118 646 2194 660
rect 2118 274 2140 646
rect 2172 274 2194 646
rect 2118 260 2194 274
rect 2234 646 2302 660
rect 2234 274 2256 646
rect 2288 274 2302 646
rect 2398 646 2466 660
rect 2398 474 2412 646
rect 2444 474 2466 646
rect 2398 460 2466 474
rect 2492 646 2568 660
rect 2492 474 2514 646
rect 2546 474 2568 646
rect 2492 460 2568 474
rect 2594 646 2662 660
rect 2594 474 2616 646
rect 2648 474 2662 646
rect 2594 460 2662 474
rect 2626 436 2662 460
rect 2234 260 2302 274
<< ndiffc >>
rect 124 110 156 482
rect 226 110 258 482
rect 328 110 360 482
rect 430 110 462 482
rect 532 110 564 482
rect 634 110 666 482
rect 736 110 768 482
rect 1012 110 1044 482
rect 1288 110 1320 482
rect 1564 110 1596 482
rect 1840 110 1872 482
<< pdiffc >>
rect 2024 274 2056 646
rect 2140 274 2172 646
rect 2256 274 2288 646
rect 2412 474 2444 646
rect 2514 474 2546 646
rect 2616 474 2648 646
<< psubdiff >>
rect 0 16 2688 30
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
rect 2656 -16 2688 16
rect 0 -30 2688 -16
<< nsubdiff >>
rect 0 772 2688 786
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
rect 2656 740 2688 772
rect 0 726 2688 740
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
<< poly >>
rect 2078 660 2118 696
rect 2194 660 2234 696
rect 2466 660 2492 696
rect 2568 660 2594 696
rect 161 576 221 590
rect 161 544 175 576
rect 207 544 221 576
rect 161 530 221 544
rect 263 576 323 590
rect 263 544 277 576
rect 309 544 323 576
rect 263 530 323 544
rect 365 576 425 590
rect 365 544 379 576
rect 411 544 425 576
rect 365 530 425 544
rect 467 576 527 590
rect 467 544 481 576
rect 513 544 527 576
rect 467 530 527 544
rect 569 576 629 590
rect 569 544 583 576
rect 615 544 629 576
rect 860 576 920 590
rect 860 560 874 576
rect 569 530 629 544
rect 790 544 874 560
rect 906 560 920 576
rect 1136 576 1196 590
rect 1136 560 1150 576
rect 906 544 990 560
rect 178 496 204 530
rect 280 496 306 530
rect 382 496 408 530
rect 484 496 510 530
rect 586 496 612 530
rect 790 496 990 544
rect 1066 544 1150 560
rect 1182 560 1196 576
rect 1412 576 1472 590
rect 1412 560 1426 576
rect 1182 544 1266 560
rect 1066 496 1266 544
rect 1342 544 1426 560
rect 1458 560 1472 576
rect 1688 576 1748 590
rect 1688 560 1702 576
rect 1458 544 1542 560
rect 1342 496 1542 544
rect 1618 544 1702 560
rect 1734 560 1748 576
rect 1734 544 1818 560
rect 1618 496 1818 544
rect 2466 426 2492 460
rect 2568 426 2594 460
rect 2449 412 2509 426
rect 2449 380 2463 412
rect 2495 380 2509 412
rect 2449 366 2509 380
rect 2551 412 2611 426
rect 2551 380 2565 412
rect 2597 380 2611 412
rect 2551 366 2611 380
rect 2078 226 2118 260
rect 2194 226 2234 260
rect 2068 212 2128 226
rect 2068 180 2082 212
rect 2114 180 2128 212
rect 2068 166 2128 180
rect 2184 212 2244 226
rect 2184 180 2198 212
rect 2230 180 2244 212
rect 2184 166 2244 180
rect 178 60 204 96
rect 280 60 306 96
rect 382 60 408 96
rect 484 60 510 96
rect 586 60 612 96
rect 790 60 990 96
rect 1066 60 1266 96
rect 1342 60 1542 96
rect 1618 60 1818 96
<< polycont >>
rect 175 544 207 576
rect 277 544 309 576
rect 379 544 411 576
rect 481 544 513 576
rect 583 544 615 576
rect 874 544 906 576
rect 1150 544 1182 576
rect 1426 544 1458 576
rect 1702 544 1734 576
rect 2463 380 2495 412
rect 2565 380 2597 412
rect 2082 180 2114 212
rect 2198 180 2230 212
<< metal1 >>
rect 0 772 2688 800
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
rect 2656 740 2688 772
rect 0 712 2688 740
rect 379 591 411 712
rect 2024 646 2056 656
rect 161 576 221 591
rect 161 544 175 576
rect 207 544 221 576
rect 161 529 221 544
rect 263 576 323 591
rect 263 544 277 576
rect 309 544 323 576
rect 263 529 323 544
rect 365 576 425 591
rect 365 544 379 576
rect 411 544 425 576
rect 365 529 425 544
rect 467 576 527 591
rect 467 544 481 576
rect 513 544 527 576
rect 467 529 527 544
rect 569 576 629 591
rect 569 544 583 576
rect 615 544 629 576
rect 569 529 629 544
rect 860 576 1748 591
rect 860 544 874 576
rect 906 544 1150 576
rect 1182 544 1426 576
rect 1458 544 1702 576
rect 1734 544 1748 576
rect 860 529 1748 544
rect 124 482 156 492
rect 111 144 124 145
rect 226 482 258 492
rect 213 402 226 403
rect 328 482 360 492
rect 258 402 271 403
rect 213 362 222 402
rect 262 362 271 402
rect 213 361 226 362
rect 156 144 169 145
rect 111 104 120 144
rect 160 104 169 144
rect 111 103 169 104
rect 258 361 271 362
rect 315 316 328 317
rect 430 482 462 492
rect 360 316 373 317
rect 315 276 324 316
rect 364 276 373 316
rect 315 275 328 276
rect 124 100 156 103
rect 226 100 258 110
rect 360 275 373 276
rect 328 100 360 110
rect 532 482 564 492
rect 519 230 532 231
rect 634 482 666 492
rect 621 402 634 403
rect 736 482 768 492
rect 666 402 679 403
rect 621 362 630 402
rect 670 362 679 402
rect 621 361 634 362
rect 564 230 577 231
rect 519 190 528 230
rect 568 190 577 230
rect 519 189 532 190
rect 430 100 462 110
rect 564 189 577 190
rect 532 100 564 110
rect 666 361 679 362
rect 723 230 736 231
rect 1012 482 1044 492
rect 768 230 781 231
rect 723 190 732 230
rect 772 190 781 230
rect 723 189 736 190
rect 634 100 666 110
rect 768 189 781 190
rect 736 100 768 110
rect 1288 482 1320 492
rect 1275 230 1288 231
rect 1564 482 1596 492
rect 1320 230 1333 231
rect 1275 190 1284 230
rect 1324 190 1333 230
rect 1275 189 1288 190
rect 1012 44 1044 110
rect 1320 189 1333 190
rect 1288 100 1320 110
rect 1840 482 1872 492
rect 1827 230 1840 231
rect 2011 316 2024 317
rect 2140 646 2172 712
rect 2056 316 2069 317
rect 2011 276 2020 316
rect 2060 276 2069 316
rect 2011 275 2024 276
rect 2056 275 2069 276
rect 1872 230 1885 231
rect 1827 190 1836 230
rect 1876 190 1885 230
rect 1827 189 1840 190
rect 1564 44 1596 110
rect 1872 189 1885 190
rect 2024 227 2056 274
rect 2140 264 2172 274
rect 2256 646 2288 656
rect 2412 646 2444 656
rect 2399 540 2412 541
rect 2514 646 2546 712
rect 2444 540 2457 541
rect 2399 500 2408 540
rect 2448 500 2457 540
rect 2399 499 2412 500
rect 2444 499 2457 500
rect 2412 464 2444 474
rect 2616 646 2648 656
rect 2603 540 2616 541
rect 2648 540 2661 541
rect 2603 500 2612 540
rect 2652 500 2661 540
rect 2603 499 2616 500
rect 2514 464 2546 474
rect 2648 499 2661 500
rect 2616 464 2648 474
rect 2449 412 2611 427
rect 2449 380 2463 412
rect 2495 380 2565 412
rect 2597 380 2611 412
rect 2449 365 2611 380
rect 2256 227 2288 274
rect 2024 212 2128 227
rect 2024 180 2082 212
rect 2114 180 2128 212
rect 2024 165 2128 180
rect 2184 212 2301 227
rect 2184 180 2198 212
rect 2230 180 2301 212
rect 1840 100 1872 110
rect 2184 144 2301 180
rect 2184 104 2252 144
rect 2292 104 2301 144
rect 2184 103 2301 104
rect 0 16 2688 44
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
rect 2656 -16 2688 16
rect 0 -44 2688 -16
<< via1 >>
rect 222 362 226 402
rect 226 362 258 402
rect 258 362 262 402
rect 120 110 124 144
rect 124 110 156 144
rect 156 110 160 144
rect 120 104 160 110
rect 324 276 328 316
rect 328 276 360 316
rect 360 276 364 316
rect 630 362 634 402
rect 634 362 666 402
rect 666 362 670 402
rect 528 190 532 230
rect 532 190 564 230
rect 564 190 568 230
rect 732 190 736 230
rect 736 190 768 230
rect 768 190 772 230
rect 1284 190 1288 230
rect 1288 190 1320 230
rect 1320 190 1324 230
rect 2020 276 2024 316
rect 2024 276 2056 316
rect 2056 276 2060 316
rect 1836 190 1840 230
rect 1840 190 1872 230
rect 1872 190 1876 230
rect 2408 500 2412 540
rect 2412 500 2444 540
rect 2444 500 2448 540
rect 2612 500 2616 540
rect 2616 500 2648 540
rect 2648 500 2652 540
rect 2252 104 2292 144
<< metal2 >>
rect 2399 540 2457 541
rect 2399 500 2408 540
rect 2448 500 2457 540
rect 2399 499 2457 500
rect 2603 540 2661 541
rect 2603 500 2612 540
rect 2652 500 2661 540
rect 2603 499 2661 500
rect 213 402 679 403
rect 213 362 222 402
rect 262 362 630 402
rect 670 362 679 402
rect 213 361 679 362
rect 2408 317 2448 499
rect 315 316 2457 317
rect 315 276 324 316
rect 364 276 2020 316
rect 2060 276 2457 316
rect 315 275 2457 276
rect 519 230 1885 231
rect 519 190 528 230
rect 568 190 732 230
rect 772 190 1284 230
rect 1324 190 1836 230
rect 1876 190 1885 230
rect 519 189 1885 190
rect 2612 145 2652 499
rect 111 144 2661 145
rect 111 104 120 144
rect 160 104 2252 144
rect 2292 104 2661 144
rect 111 103 2661 104
<< labels >>
flabel metal1 0 712 2688 800 0 FreeSans 160 0 0 0 VDD
port 9 nsew power bidirectional abutment
flabel metal1 0 -44 2688 44 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional abutment
flabel metal1 161 529 221 591 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 263 529 323 591 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 569 529 629 591 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 467 529 527 591 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 328 100 360 110 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 124 100 156 104 0 FreeSans 160 0 0 0 Y_N
port 6 nsew signal output
flabel metal1 860 529 1748 591 0 FreeSans 160 0 0 0 VBN
port 7 nsew signal input
flabel metal1 2449 365 2611 427 0 FreeSans 160 0 0 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 2688 756
string generated_by mag/fothar_mcml_and2_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
