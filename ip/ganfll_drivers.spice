* ganfll_drivers: switch gate buffers and clock buffers

.subckt ganfll_drivers VDD VSS EN LRST LDIS LSMP LINT LCLAMP LRNG CKI
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL

* discharge flip-flop
* Both discharge edges are taken from rising CKI edges, so the window is one VCO period plus the
* difference of the rise and fall delays to DIS. LDIS is only D, which changes half a period ahead.
* EN low sets the flip-flop through both NOR gates, whatever the clock does. DIS then holds C0 at
* ground through R0 while the reset PMOS and the divider are off, so nothing on C0 floats and
* every start after EN begins from 0 V.
xfck0p CK0 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1      $ small load on the VCO's output stage
xfck0n CK0 CKI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfcksp CKS CK0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1      $ squares the VCO's 0.5 ns edge
xfcksn CKS CK0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfck1p CKF CKS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfck1n CKF CKS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfck2p CKP CKF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfck2n CKP CKF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* CKN comes from CKF through an always-on gate with about the delay of the CKP inverter, so both
* halves of each transmission gate switch together. With CKN one inverter after CKP, DIS rose an
* inverter delay late and the window moved 25 ps/V.
xfck3n CKN VDD CKF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfck3p CKN VSS CKF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* master, open while CKI is low
xfm1n LDIS CKN MASTER VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfm1p LDIS CKP MASTER VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* The NOR drives the slave node through the slave gate at the clock edge. Its pull-down width sets
* the balance of the DIS rise and fall delays: 0.26 um holds the window within 1.1 ps/V at each
* corner (0.27 um gave -1.9 ps/V, 0.31 um -12.4 ps/V at the slow corner).
xfm2pa MASTERP ENAN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xfm2pb MASTERB MASTER MASTERP VDD sg13_lv_pmos w=2u l=0.13u ng=1
xfm2na MASTERB MASTER VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
xfm2nb MASTERB ENAN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xfm3p MASTERFB MASTERB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ keeper, weak
xfm3n MASTERFB MASTERB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfm4n MASTERFB CKP MASTER VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfm4p MASTERFB CKN MASTER VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, open while CKI is high
xfs1n MASTERB CKP SLAVE VSS sg13_lv_nmos w=1u l=0.13u ng=1
xfs1p MASTERB CKN SLAVE VDD sg13_lv_pmos w=1u l=0.13u ng=1
xfs2p Q SLAVE VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xfs2n Q SLAVE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfs3pa SLAVEP ENAN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1       $ keeper, weak
xfs3pb SLAVEFB Q SLAVEP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xfs3na SLAVEFB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfs3nb SLAVEFB ENAN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfs4n SLAVEFB CKN SLAVE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfs4p SLAVEFB CKP SLAVE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* discharge gates
* Both edges of DIS and DISB pass through the same chain. The DISB branch replaces one inverter
* with an always-on transmission gate, so the two outputs cross mid-supply together and the
* dummy turns off with the switch.
xdis1p D1 Q VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
xdis1n D1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdis2p D2 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xdis2n D2 D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdis3p D3 D2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
xdis3n D3 D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdis4p DIS D3 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6      $ 0.15 ns edges into about 60 fF at the slow corner
xdis4n DIS D3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
xtgp D2B VSS D1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtgn D2B VDD D1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdisb3p D3B D2B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xdisb3n D3B D2B VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xdisb4p DISB D3B VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2
xdisb4n DISB D3B VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1

* enable
xena1p ENAN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xena1n ENAN EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xena2p ENA ENAN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xena2n ENA ENAN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset
* Three stages, because the extracted RSTB line with the reset PMOS's gate took 1.4 ns edges from one
* 1u/0.5u inverter at the slow corner.
xrst1p RST1 LRST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrst1n RST1 LRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrst2p RST2 RST1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xrst2n RST2 RST1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xrstp RSTB RST2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xrstn RSTB RST2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* sample, integrate, clamp, range
* Each complement is driven first and the true output follows one inverter later.
xsmp1p SMPB LSMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsmp1n SMPB LSMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsmp2p SMP SMPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsmp2n SMP SMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xint1p INTB LINT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xint1n INTB LINT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xint2p INT INTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xint2n INT INTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclp1p CLAMPB LCLAMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xclp1n CLAMPB LCLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclp2p CLAMP CLAMPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xclp2n CLAMP CLAMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrng1p RNGB LRNG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrng1n RNGB LRNG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrng2p RNG RNGB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrng2n RNG RNGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* clocks
xck1p CK1 CKI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xck1n CK1 CKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xck2p CKL CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xck2n CKL CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xck3p CK3 CKL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xck3n CK3 CKL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xck4p CLK CK3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       $ 100 fF pin load
xck4n CLK CK3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends ganfll_drivers
