v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_dec: predecode of the R5 tap switches in core. TRIM4:3 to A0..A3 and TRIM2:0 to B0..B7, one-hot, static CMOS, no current at rest.} -1200 -580 0 0 0.3 0.3 {}
T {Junction areas are left to the kit's subcircuit, which computes them from w, l and ng. Cw_* are estimated wire loads (20 fF a net): schematic only, not drawn.} -1200 -520 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -240 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -1200 -210 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -1200 -180 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -1200 -150 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -1200 -120 0 0 {name=p7 lab=TRIM0}
C {opin.sym} -1200 -90 0 0 {name=p8 lab=A0}
C {opin.sym} -1200 -60 0 0 {name=p9 lab=A1}
C {opin.sym} -1200 -30 0 0 {name=p10 lab=A2}
C {opin.sym} -1200 0 0 0 {name=p11 lab=A3}
C {opin.sym} -1200 30 0 0 {name=p12 lab=B0}
C {opin.sym} -1200 60 0 0 {name=p13 lab=B1}
C {opin.sym} -1200 90 0 0 {name=p14 lab=B2}
C {opin.sym} -1200 120 0 0 {name=p15 lab=B3}
C {opin.sym} -1200 150 0 0 {name=p16 lab=B4}
C {opin.sym} -1200 180 0 0 {name=p17 lab=B5}
C {opin.sym} -1200 210 0 0 {name=p18 lab=B6}
C {opin.sym} -1200 240 0 0 {name=p19 lab=B7}
T {trim predecode: TRIM4:3 to A0..A3, TRIM2:0 to B0..B7 (static CMOS, no current at rest)} 2860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=MIT0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l347 lab=TB0}
C {lab_pin.sym} 2880 0 0 0 {name=l348 lab=TRIM0}
C {lab_pin.sym} 2920 30 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 120 0 0 {name=MIT0p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 150 0 1 {name=l351 lab=TB0}
C {lab_pin.sym} 2880 120 0 0 {name=l352 lab=TRIM0}
C {lab_pin.sym} 2920 90 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2920 120 0 1 {name=l354 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 240 0 0 {name=MIT1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 210 0 1 {name=l355 lab=TB1}
C {lab_pin.sym} 2880 240 0 0 {name=l356 lab=TRIM1}
C {lab_pin.sym} 2920 270 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 2920 240 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 360 0 0 {name=MIT1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 390 0 1 {name=l359 lab=TB1}
C {lab_pin.sym} 2880 360 0 0 {name=l360 lab=TRIM1}
C {lab_pin.sym} 2920 330 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 2920 360 0 1 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 480 0 0 {name=MIT2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 450 0 1 {name=l363 lab=TB2}
C {lab_pin.sym} 2880 480 0 0 {name=l364 lab=TRIM2}
C {lab_pin.sym} 2920 510 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 2920 480 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 600 0 0 {name=MIT2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 630 0 1 {name=l367 lab=TB2}
C {lab_pin.sym} 2880 600 0 0 {name=l368 lab=TRIM2}
C {lab_pin.sym} 2920 570 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 2920 600 0 1 {name=l370 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 720 0 0 {name=MIT3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 690 0 1 {name=l371 lab=TB3}
C {lab_pin.sym} 2880 720 0 0 {name=l372 lab=TRIM3}
C {lab_pin.sym} 2920 750 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 2920 720 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 840 0 0 {name=MIT3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 1 {name=l375 lab=TB3}
C {lab_pin.sym} 2880 840 0 0 {name=l376 lab=TRIM3}
C {lab_pin.sym} 2920 810 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 2920 840 0 1 {name=l378 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 960 0 0 {name=MIT4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 930 0 1 {name=l379 lab=TB4}
C {lab_pin.sym} 2880 960 0 0 {name=l380 lab=TRIM4}
C {lab_pin.sym} 2920 990 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 2920 960 0 1 {name=l382 lab=VSS}
T {complement of each trim bit} 2990 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1080 0 0 {name=MIT4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1110 0 1 {name=l383 lab=TB4}
C {lab_pin.sym} 2880 1080 0 0 {name=l384 lab=TRIM4}
C {lab_pin.sym} 2920 1050 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 2920 1080 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1200 0 0 {name=MNA0p0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1230 0 1 {name=l387 lab=NA0_0}
C {lab_pin.sym} 2880 1200 0 0 {name=l388 lab=TRIM4}
C {lab_pin.sym} 2920 1170 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} 2920 1200 0 1 {name=l390 lab=VDD}
T {A0 = NOR: high for TRIM4:3 = 0} 2990 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1320 0 0 {name=MNA0p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1350 0 1 {name=l391 lab=A0}
C {lab_pin.sym} 2880 1320 0 0 {name=l392 lab=TRIM3}
C {lab_pin.sym} 2920 1290 0 1 {name=l393 lab=NA0_0}
C {lab_pin.sym} 2920 1320 0 1 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1440 0 0 {name=MNA0n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1410 0 1 {name=l395 lab=A0}
C {lab_pin.sym} 2880 1440 0 0 {name=l396 lab=TRIM4}
C {lab_pin.sym} 2920 1470 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 2920 1440 0 1 {name=l398 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1560 0 0 {name=MNA0n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1530 0 1 {name=l399 lab=A0}
C {lab_pin.sym} 2880 1560 0 0 {name=l400 lab=TRIM3}
C {lab_pin.sym} 2920 1590 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 2920 1560 0 1 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1680 0 0 {name=MNA1p0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1710 0 1 {name=l403 lab=NA1_0}
C {lab_pin.sym} 2880 1680 0 0 {name=l404 lab=TRIM4}
C {lab_pin.sym} 2920 1650 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 2920 1680 0 1 {name=l406 lab=VDD}
T {A1 = NOR: high for TRIM4:3 = 1} 2990 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1800 0 0 {name=MNA1p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1830 0 1 {name=l407 lab=A1}
C {lab_pin.sym} 2880 1800 0 0 {name=l408 lab=TB3}
C {lab_pin.sym} 2920 1770 0 1 {name=l409 lab=NA1_0}
C {lab_pin.sym} 2920 1800 0 1 {name=l410 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1920 0 0 {name=MNA1n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1890 0 1 {name=l411 lab=A1}
C {lab_pin.sym} 2880 1920 0 0 {name=l412 lab=TRIM4}
C {lab_pin.sym} 2920 1950 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 2920 1920 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2040 0 0 {name=MNA1n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2010 0 1 {name=l415 lab=A1}
C {lab_pin.sym} 2880 2040 0 0 {name=l416 lab=TB3}
C {lab_pin.sym} 2920 2070 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 2920 2040 0 1 {name=l418 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2160 0 0 {name=MNA2p0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2190 0 1 {name=l419 lab=NA2_0}
C {lab_pin.sym} 2880 2160 0 0 {name=l420 lab=TB4}
C {lab_pin.sym} 2920 2130 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 2920 2160 0 1 {name=l422 lab=VDD}
T {A2 = NOR: high for TRIM4:3 = 2} 2990 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2280 0 0 {name=MNA2p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2310 0 1 {name=l423 lab=A2}
C {lab_pin.sym} 2880 2280 0 0 {name=l424 lab=TRIM3}
C {lab_pin.sym} 2920 2250 0 1 {name=l425 lab=NA2_0}
C {lab_pin.sym} 2920 2280 0 1 {name=l426 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2400 0 0 {name=MNA2n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2370 0 1 {name=l427 lab=A2}
C {lab_pin.sym} 2880 2400 0 0 {name=l428 lab=TB4}
C {lab_pin.sym} 2920 2430 0 1 {name=l429 lab=VSS}
C {lab_pin.sym} 2920 2400 0 1 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2520 0 0 {name=MNA2n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2490 0 1 {name=l431 lab=A2}
C {lab_pin.sym} 2880 2520 0 0 {name=l432 lab=TRIM3}
C {lab_pin.sym} 2920 2550 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 2920 2520 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2640 0 0 {name=MNA3p0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2670 0 1 {name=l435 lab=NA3_0}
C {lab_pin.sym} 2880 2640 0 0 {name=l436 lab=TB4}
C {lab_pin.sym} 2920 2610 0 1 {name=l437 lab=VDD}
C {lab_pin.sym} 2920 2640 0 1 {name=l438 lab=VDD}
T {A3 = NOR: high for TRIM4:3 = 3} 2990 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2760 0 0 {name=MNA3p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2790 0 1 {name=l439 lab=A3}
C {lab_pin.sym} 2880 2760 0 0 {name=l440 lab=TB3}
C {lab_pin.sym} 2920 2730 0 1 {name=l441 lab=NA3_0}
C {lab_pin.sym} 2920 2760 0 1 {name=l442 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2880 0 0 {name=MNA3n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2850 0 1 {name=l443 lab=A3}
C {lab_pin.sym} 2880 2880 0 0 {name=l444 lab=TB4}
C {lab_pin.sym} 2920 2910 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 2920 2880 0 1 {name=l446 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 3000 0 0 {name=MNA3n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2970 0 1 {name=l447 lab=A3}
C {lab_pin.sym} 2880 3000 0 0 {name=l448 lab=TB3}
C {lab_pin.sym} 2920 3030 0 1 {name=l449 lab=VSS}
C {lab_pin.sym} 2920 3000 0 1 {name=l450 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3120 0 0 {name=MNB0p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3150 0 1 {name=l451 lab=NB0_0}
C {lab_pin.sym} 2880 3120 0 0 {name=l452 lab=TRIM2}
C {lab_pin.sym} 2920 3090 0 1 {name=l453 lab=VDD}
C {lab_pin.sym} 2920 3120 0 1 {name=l454 lab=VDD}
T {B0 = NOR3: high for TRIM2:0 = 0} 2990 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3240 0 0 {name=MNB0p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3270 0 1 {name=l455 lab=NB0_1}
C {lab_pin.sym} 2880 3240 0 0 {name=l456 lab=TRIM1}
C {lab_pin.sym} 2920 3210 0 1 {name=l457 lab=NB0_0}
C {lab_pin.sym} 2920 3240 0 1 {name=l458 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3360 0 0 {name=MNB0p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3390 0 1 {name=l459 lab=B0}
C {lab_pin.sym} 2880 3360 0 0 {name=l460 lab=TRIM0}
C {lab_pin.sym} 2920 3330 0 1 {name=l461 lab=NB0_1}
C {lab_pin.sym} 2920 3360 0 1 {name=l462 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 3480 0 0 {name=MNB0n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3450 0 1 {name=l463 lab=B0}
C {lab_pin.sym} 2880 3480 0 0 {name=l464 lab=TRIM2}
C {lab_pin.sym} 2920 3510 0 1 {name=l465 lab=VSS}
C {lab_pin.sym} 2920 3480 0 1 {name=l466 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 3600 0 0 {name=MNB0n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3570 0 1 {name=l467 lab=B0}
C {lab_pin.sym} 2880 3600 0 0 {name=l468 lab=TRIM1}
C {lab_pin.sym} 2920 3630 0 1 {name=l469 lab=VSS}
C {lab_pin.sym} 2920 3600 0 1 {name=l470 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 3720 0 0 {name=MNB0n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3690 0 1 {name=l471 lab=B0}
C {lab_pin.sym} 2880 3720 0 0 {name=l472 lab=TRIM0}
C {lab_pin.sym} 2920 3750 0 1 {name=l473 lab=VSS}
C {lab_pin.sym} 2920 3720 0 1 {name=l474 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3840 0 0 {name=MNB1p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3870 0 1 {name=l475 lab=NB1_0}
C {lab_pin.sym} 2880 3840 0 0 {name=l476 lab=TRIM2}
C {lab_pin.sym} 2920 3810 0 1 {name=l477 lab=VDD}
C {lab_pin.sym} 2920 3840 0 1 {name=l478 lab=VDD}
T {B1 = NOR3: high for TRIM2:0 = 1} 2990 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 3960 0 0 {name=MNB1p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 3990 0 1 {name=l479 lab=NB1_1}
C {lab_pin.sym} 2880 3960 0 0 {name=l480 lab=TRIM1}
C {lab_pin.sym} 2920 3930 0 1 {name=l481 lab=NB1_0}
C {lab_pin.sym} 2920 3960 0 1 {name=l482 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 4080 0 0 {name=MNB1p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 4110 0 1 {name=l483 lab=B1}
C {lab_pin.sym} 2880 4080 0 0 {name=l484 lab=TB0}
C {lab_pin.sym} 2920 4050 0 1 {name=l485 lab=NB1_1}
C {lab_pin.sym} 2920 4080 0 1 {name=l486 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 4200 0 0 {name=MNB1n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 4170 0 1 {name=l487 lab=B1}
C {lab_pin.sym} 2880 4200 0 0 {name=l488 lab=TRIM2}
C {lab_pin.sym} 2920 4230 0 1 {name=l489 lab=VSS}
C {lab_pin.sym} 2920 4200 0 1 {name=l490 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 4320 0 0 {name=MNB1n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 4290 0 1 {name=l491 lab=B1}
C {lab_pin.sym} 2880 4320 0 0 {name=l492 lab=TRIM1}
C {lab_pin.sym} 2920 4350 0 1 {name=l493 lab=VSS}
C {lab_pin.sym} 2920 4320 0 1 {name=l494 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 4440 0 0 {name=MNB1n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 4410 0 1 {name=l495 lab=B1}
C {lab_pin.sym} 2880 4440 0 0 {name=l496 lab=TB0}
C {lab_pin.sym} 2920 4470 0 1 {name=l497 lab=VSS}
C {lab_pin.sym} 2920 4440 0 1 {name=l498 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 4560 0 0 {name=MNB2p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 4590 0 1 {name=l499 lab=NB2_0}
C {lab_pin.sym} 2880 4560 0 0 {name=l500 lab=TRIM2}
C {lab_pin.sym} 2920 4530 0 1 {name=l501 lab=VDD}
C {lab_pin.sym} 2920 4560 0 1 {name=l502 lab=VDD}
T {B2 = NOR3: high for TRIM2:0 = 2} 2990 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 4680 0 0 {name=MNB2p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 4710 0 1 {name=l503 lab=NB2_1}
C {lab_pin.sym} 2880 4680 0 0 {name=l504 lab=TB1}
C {lab_pin.sym} 2920 4650 0 1 {name=l505 lab=NB2_0}
C {lab_pin.sym} 2920 4680 0 1 {name=l506 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 4800 0 0 {name=MNB2p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 4830 0 1 {name=l507 lab=B2}
C {lab_pin.sym} 2880 4800 0 0 {name=l508 lab=TRIM0}
C {lab_pin.sym} 2920 4770 0 1 {name=l509 lab=NB2_1}
C {lab_pin.sym} 2920 4800 0 1 {name=l510 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 4920 0 0 {name=MNB2n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 4890 0 1 {name=l511 lab=B2}
C {lab_pin.sym} 2880 4920 0 0 {name=l512 lab=TRIM2}
C {lab_pin.sym} 2920 4950 0 1 {name=l513 lab=VSS}
C {lab_pin.sym} 2920 4920 0 1 {name=l514 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 5040 0 0 {name=MNB2n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 5010 0 1 {name=l515 lab=B2}
C {lab_pin.sym} 2880 5040 0 0 {name=l516 lab=TB1}
C {lab_pin.sym} 2920 5070 0 1 {name=l517 lab=VSS}
C {lab_pin.sym} 2920 5040 0 1 {name=l518 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 5160 0 0 {name=MNB2n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 5130 0 1 {name=l519 lab=B2}
C {lab_pin.sym} 2880 5160 0 0 {name=l520 lab=TRIM0}
C {lab_pin.sym} 2920 5190 0 1 {name=l521 lab=VSS}
C {lab_pin.sym} 2920 5160 0 1 {name=l522 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 5280 0 0 {name=MNB3p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 5310 0 1 {name=l523 lab=NB3_0}
C {lab_pin.sym} 2880 5280 0 0 {name=l524 lab=TRIM2}
C {lab_pin.sym} 2920 5250 0 1 {name=l525 lab=VDD}
C {lab_pin.sym} 2920 5280 0 1 {name=l526 lab=VDD}
T {B3 = NOR3: high for TRIM2:0 = 3} 2990 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 5400 0 0 {name=MNB3p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 5430 0 1 {name=l527 lab=NB3_1}
C {lab_pin.sym} 2880 5400 0 0 {name=l528 lab=TB1}
C {lab_pin.sym} 2920 5370 0 1 {name=l529 lab=NB3_0}
C {lab_pin.sym} 2920 5400 0 1 {name=l530 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 5520 0 0 {name=MNB3p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 5550 0 1 {name=l531 lab=B3}
C {lab_pin.sym} 2880 5520 0 0 {name=l532 lab=TB0}
C {lab_pin.sym} 2920 5490 0 1 {name=l533 lab=NB3_1}
C {lab_pin.sym} 2920 5520 0 1 {name=l534 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 5640 0 0 {name=MNB3n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 5610 0 1 {name=l535 lab=B3}
C {lab_pin.sym} 2880 5640 0 0 {name=l536 lab=TRIM2}
C {lab_pin.sym} 2920 5670 0 1 {name=l537 lab=VSS}
C {lab_pin.sym} 2920 5640 0 1 {name=l538 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 5760 0 0 {name=MNB3n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 5730 0 1 {name=l539 lab=B3}
C {lab_pin.sym} 2880 5760 0 0 {name=l540 lab=TB1}
C {lab_pin.sym} 2920 5790 0 1 {name=l541 lab=VSS}
C {lab_pin.sym} 2920 5760 0 1 {name=l542 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 5880 0 0 {name=MNB3n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 5850 0 1 {name=l543 lab=B3}
C {lab_pin.sym} 2880 5880 0 0 {name=l544 lab=TB0}
C {lab_pin.sym} 2920 5910 0 1 {name=l545 lab=VSS}
C {lab_pin.sym} 2920 5880 0 1 {name=l546 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 6000 0 0 {name=MNB4p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 6030 0 1 {name=l547 lab=NB4_0}
C {lab_pin.sym} 2880 6000 0 0 {name=l548 lab=TB2}
C {lab_pin.sym} 2920 5970 0 1 {name=l549 lab=VDD}
C {lab_pin.sym} 2920 6000 0 1 {name=l550 lab=VDD}
T {B4 = NOR3: high for TRIM2:0 = 4} 2990 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 0 0 0 {name=MNB4p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 30 0 1 {name=l551 lab=NB4_1}
C {lab_pin.sym} 3230 0 0 0 {name=l552 lab=TRIM1}
C {lab_pin.sym} 3270 -30 0 1 {name=l553 lab=NB4_0}
C {lab_pin.sym} 3270 0 0 1 {name=l554 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 120 0 0 {name=MNB4p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 150 0 1 {name=l555 lab=B4}
C {lab_pin.sym} 3230 120 0 0 {name=l556 lab=TRIM0}
C {lab_pin.sym} 3270 90 0 1 {name=l557 lab=NB4_1}
C {lab_pin.sym} 3270 120 0 1 {name=l558 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 240 0 0 {name=MNB4n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 210 0 1 {name=l559 lab=B4}
C {lab_pin.sym} 3230 240 0 0 {name=l560 lab=TB2}
C {lab_pin.sym} 3270 270 0 1 {name=l561 lab=VSS}
C {lab_pin.sym} 3270 240 0 1 {name=l562 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 360 0 0 {name=MNB4n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 330 0 1 {name=l563 lab=B4}
C {lab_pin.sym} 3230 360 0 0 {name=l564 lab=TRIM1}
C {lab_pin.sym} 3270 390 0 1 {name=l565 lab=VSS}
C {lab_pin.sym} 3270 360 0 1 {name=l566 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 480 0 0 {name=MNB4n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 450 0 1 {name=l567 lab=B4}
C {lab_pin.sym} 3230 480 0 0 {name=l568 lab=TRIM0}
C {lab_pin.sym} 3270 510 0 1 {name=l569 lab=VSS}
C {lab_pin.sym} 3270 480 0 1 {name=l570 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 600 0 0 {name=MNB5p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 630 0 1 {name=l571 lab=NB5_0}
C {lab_pin.sym} 3230 600 0 0 {name=l572 lab=TB2}
C {lab_pin.sym} 3270 570 0 1 {name=l573 lab=VDD}
C {lab_pin.sym} 3270 600 0 1 {name=l574 lab=VDD}
T {B5 = NOR3: high for TRIM2:0 = 5} 3340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 720 0 0 {name=MNB5p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 750 0 1 {name=l575 lab=NB5_1}
C {lab_pin.sym} 3230 720 0 0 {name=l576 lab=TRIM1}
C {lab_pin.sym} 3270 690 0 1 {name=l577 lab=NB5_0}
C {lab_pin.sym} 3270 720 0 1 {name=l578 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 840 0 0 {name=MNB5p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 870 0 1 {name=l579 lab=B5}
C {lab_pin.sym} 3230 840 0 0 {name=l580 lab=TB0}
C {lab_pin.sym} 3270 810 0 1 {name=l581 lab=NB5_1}
C {lab_pin.sym} 3270 840 0 1 {name=l582 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 960 0 0 {name=MNB5n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 930 0 1 {name=l583 lab=B5}
C {lab_pin.sym} 3230 960 0 0 {name=l584 lab=TB2}
C {lab_pin.sym} 3270 990 0 1 {name=l585 lab=VSS}
C {lab_pin.sym} 3270 960 0 1 {name=l586 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1080 0 0 {name=MNB5n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1050 0 1 {name=l587 lab=B5}
C {lab_pin.sym} 3230 1080 0 0 {name=l588 lab=TRIM1}
C {lab_pin.sym} 3270 1110 0 1 {name=l589 lab=VSS}
C {lab_pin.sym} 3270 1080 0 1 {name=l590 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1200 0 0 {name=MNB5n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1170 0 1 {name=l591 lab=B5}
C {lab_pin.sym} 3230 1200 0 0 {name=l592 lab=TB0}
C {lab_pin.sym} 3270 1230 0 1 {name=l593 lab=VSS}
C {lab_pin.sym} 3270 1200 0 1 {name=l594 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 1320 0 0 {name=MNB6p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 1350 0 1 {name=l595 lab=NB6_0}
C {lab_pin.sym} 3230 1320 0 0 {name=l596 lab=TB2}
C {lab_pin.sym} 3270 1290 0 1 {name=l597 lab=VDD}
C {lab_pin.sym} 3270 1320 0 1 {name=l598 lab=VDD}
T {B6 = NOR3: high for TRIM2:0 = 6} 3340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 1440 0 0 {name=MNB6p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 1470 0 1 {name=l599 lab=NB6_1}
C {lab_pin.sym} 3230 1440 0 0 {name=l600 lab=TB1}
C {lab_pin.sym} 3270 1410 0 1 {name=l601 lab=NB6_0}
C {lab_pin.sym} 3270 1440 0 1 {name=l602 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 1560 0 0 {name=MNB6p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 1590 0 1 {name=l603 lab=B6}
C {lab_pin.sym} 3230 1560 0 0 {name=l604 lab=TRIM0}
C {lab_pin.sym} 3270 1530 0 1 {name=l605 lab=NB6_1}
C {lab_pin.sym} 3270 1560 0 1 {name=l606 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1680 0 0 {name=MNB6n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1650 0 1 {name=l607 lab=B6}
C {lab_pin.sym} 3230 1680 0 0 {name=l608 lab=TB2}
C {lab_pin.sym} 3270 1710 0 1 {name=l609 lab=VSS}
C {lab_pin.sym} 3270 1680 0 1 {name=l610 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1800 0 0 {name=MNB6n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1770 0 1 {name=l611 lab=B6}
C {lab_pin.sym} 3230 1800 0 0 {name=l612 lab=TB1}
C {lab_pin.sym} 3270 1830 0 1 {name=l613 lab=VSS}
C {lab_pin.sym} 3270 1800 0 1 {name=l614 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1920 0 0 {name=MNB6n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1890 0 1 {name=l615 lab=B6}
C {lab_pin.sym} 3230 1920 0 0 {name=l616 lab=TRIM0}
C {lab_pin.sym} 3270 1950 0 1 {name=l617 lab=VSS}
C {lab_pin.sym} 3270 1920 0 1 {name=l618 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 2040 0 0 {name=MNB7p0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 2070 0 1 {name=l619 lab=NB7_0}
C {lab_pin.sym} 3230 2040 0 0 {name=l620 lab=TB2}
C {lab_pin.sym} 3270 2010 0 1 {name=l621 lab=VDD}
C {lab_pin.sym} 3270 2040 0 1 {name=l622 lab=VDD}
T {B7 = NOR3: high for TRIM2:0 = 7} 3340 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 2160 0 0 {name=MNB7p1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 2190 0 1 {name=l623 lab=NB7_1}
C {lab_pin.sym} 3230 2160 0 0 {name=l624 lab=TB1}
C {lab_pin.sym} 3270 2130 0 1 {name=l625 lab=NB7_0}
C {lab_pin.sym} 3270 2160 0 1 {name=l626 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 2280 0 0 {name=MNB7p2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 2310 0 1 {name=l627 lab=B7}
C {lab_pin.sym} 3230 2280 0 0 {name=l628 lab=TB0}
C {lab_pin.sym} 3270 2250 0 1 {name=l629 lab=NB7_1}
C {lab_pin.sym} 3270 2280 0 1 {name=l630 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 2400 0 0 {name=MNB7n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 2370 0 1 {name=l631 lab=B7}
C {lab_pin.sym} 3230 2400 0 0 {name=l632 lab=TB2}
C {lab_pin.sym} 3270 2430 0 1 {name=l633 lab=VSS}
C {lab_pin.sym} 3270 2400 0 1 {name=l634 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 2520 0 0 {name=MNB7n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 2490 0 1 {name=l635 lab=B7}
C {lab_pin.sym} 3230 2520 0 0 {name=l636 lab=TB1}
C {lab_pin.sym} 3270 2550 0 1 {name=l637 lab=VSS}
C {lab_pin.sym} 3270 2520 0 1 {name=l638 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 2640 0 0 {name=MNB7n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 2610 0 1 {name=l639 lab=B7}
C {lab_pin.sym} 3230 2640 0 0 {name=l640 lab=TB0}
C {lab_pin.sym} 3270 2670 0 1 {name=l641 lab=VSS}
C {lab_pin.sym} 3270 2640 0 1 {name=l642 lab=VSS}
T {estimated wire loads: 20 fF on every internal net} 3900 -120 0 0 0.3 0.3 {}
C {capa.sym} 10250 4080 0 0 {name=Cw_TB0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4050 0 0 {name=l1155 lab=TB0}
C {lab_pin.sym} 10250 4110 0 0 {name=l1156 lab=VSS}
C {capa.sym} 10250 4200 0 0 {name=Cw_TB1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4170 0 0 {name=l1157 lab=TB1}
C {lab_pin.sym} 10250 4230 0 0 {name=l1158 lab=VSS}
C {capa.sym} 10250 4320 0 0 {name=Cw_TB2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4290 0 0 {name=l1159 lab=TB2}
C {lab_pin.sym} 10250 4350 0 0 {name=l1160 lab=VSS}
C {capa.sym} 10250 4440 0 0 {name=Cw_TB3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4410 0 0 {name=l1161 lab=TB3}
C {lab_pin.sym} 10250 4470 0 0 {name=l1162 lab=VSS}
C {capa.sym} 10250 4560 0 0 {name=Cw_TB4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4530 0 0 {name=l1163 lab=TB4}
C {lab_pin.sym} 10250 4590 0 0 {name=l1164 lab=VSS}
C {capa.sym} 10250 4680 0 0 {name=Cw_NA0_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4650 0 0 {name=l1165 lab=NA0_0}
C {lab_pin.sym} 10250 4710 0 0 {name=l1166 lab=VSS}
C {capa.sym} 10250 4800 0 0 {name=Cw_NA1_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4770 0 0 {name=l1167 lab=NA1_0}
C {lab_pin.sym} 10250 4830 0 0 {name=l1168 lab=VSS}
C {capa.sym} 10250 4920 0 0 {name=Cw_NA2_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 4890 0 0 {name=l1169 lab=NA2_0}
C {lab_pin.sym} 10250 4950 0 0 {name=l1170 lab=VSS}
C {capa.sym} 10250 5040 0 0 {name=Cw_NA3_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5010 0 0 {name=l1171 lab=NA3_0}
C {lab_pin.sym} 10250 5070 0 0 {name=l1172 lab=VSS}
C {capa.sym} 10250 5160 0 0 {name=Cw_NB0_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5130 0 0 {name=l1173 lab=NB0_0}
C {lab_pin.sym} 10250 5190 0 0 {name=l1174 lab=VSS}
C {capa.sym} 10250 5280 0 0 {name=Cw_NB0_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5250 0 0 {name=l1175 lab=NB0_1}
C {lab_pin.sym} 10250 5310 0 0 {name=l1176 lab=VSS}
C {capa.sym} 10250 5400 0 0 {name=Cw_NB1_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5370 0 0 {name=l1177 lab=NB1_0}
C {lab_pin.sym} 10250 5430 0 0 {name=l1178 lab=VSS}
C {capa.sym} 10250 5520 0 0 {name=Cw_NB1_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5490 0 0 {name=l1179 lab=NB1_1}
C {lab_pin.sym} 10250 5550 0 0 {name=l1180 lab=VSS}
C {capa.sym} 10250 5640 0 0 {name=Cw_NB2_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5610 0 0 {name=l1181 lab=NB2_0}
C {lab_pin.sym} 10250 5670 0 0 {name=l1182 lab=VSS}
C {capa.sym} 10250 5760 0 0 {name=Cw_NB2_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5730 0 0 {name=l1183 lab=NB2_1}
C {lab_pin.sym} 10250 5790 0 0 {name=l1184 lab=VSS}
C {capa.sym} 10250 5880 0 0 {name=Cw_NB3_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5850 0 0 {name=l1185 lab=NB3_0}
C {lab_pin.sym} 10250 5910 0 0 {name=l1186 lab=VSS}
C {capa.sym} 10250 6000 0 0 {name=Cw_NB3_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10250 5970 0 0 {name=l1187 lab=NB3_1}
C {lab_pin.sym} 10250 6030 0 0 {name=l1188 lab=VSS}
C {capa.sym} 10600 0 0 0 {name=Cw_NB4_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 -30 0 0 {name=l1189 lab=NB4_0}
C {lab_pin.sym} 10600 30 0 0 {name=l1190 lab=VSS}
C {capa.sym} 10600 120 0 0 {name=Cw_NB4_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 90 0 0 {name=l1191 lab=NB4_1}
C {lab_pin.sym} 10600 150 0 0 {name=l1192 lab=VSS}
C {capa.sym} 10600 240 0 0 {name=Cw_NB5_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 210 0 0 {name=l1193 lab=NB5_0}
C {lab_pin.sym} 10600 270 0 0 {name=l1194 lab=VSS}
C {capa.sym} 10600 360 0 0 {name=Cw_NB5_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 330 0 0 {name=l1195 lab=NB5_1}
C {lab_pin.sym} 10600 390 0 0 {name=l1196 lab=VSS}
C {capa.sym} 10600 480 0 0 {name=Cw_NB6_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 450 0 0 {name=l1197 lab=NB6_0}
C {lab_pin.sym} 10600 510 0 0 {name=l1198 lab=VSS}
C {capa.sym} 10600 600 0 0 {name=Cw_NB6_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 570 0 0 {name=l1199 lab=NB6_1}
C {lab_pin.sym} 10600 630 0 0 {name=l1200 lab=VSS}
C {capa.sym} 10600 720 0 0 {name=Cw_NB7_0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 690 0 0 {name=l1201 lab=NB7_0}
C {lab_pin.sym} 10600 750 0 0 {name=l1202 lab=VSS}
C {capa.sym} 10600 840 0 0 {name=Cw_NB7_1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 10600 810 0 0 {name=l1203 lab=NB7_1}
C {lab_pin.sym} 10600 870 0 0 {name=l1204 lab=VSS}
