* ganfll_vco: current-starved ring VCO with degenerated V-to-I, range scaling and start-level replica

.subckt ganfll_vco VDD VSS VCTRL IBIAS RNG RNGB CKO VSTART

* bias reference
* The bias pin current (about 1 uA) sets the floor, the current limit and the replica.
xd1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xmf NB IBIAS VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1      $ floor 0.2 uA, runs the ring at VCTRL = 0

* V-to-I
xmv PV VCTRL SV VSS sg13_lv_nmos w=0.5u l=8u ng=1       $ its Vgs lifts the lock level above 0.35 V at ff, 125 C, 1.08 V
xrs SV VSS VSS rppd w=0.5u l=450u b=0                   $ 230 kohm, Kvco about 30 MHz/V at typical
xd2 PV PV LIM VDD sg13_lv_pmos w=1u l=2u ng=1
xmp NB PV LIM VDD sg13_lv_pmos w=1u l=2u ng=1

* current limit
* Both mirror halves draw through one device biased from the pin. It saturates once VCTRL is about
* 0.3 V above lock and keeps the VCO under 25 MHz at VCTRL = VDD. Below that it drops only a few mV.
xlim LIM IBIAS VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1

* ring references and range
* RNG high switches in three more diode units, so the ring current drops to a quarter.
xd3 NB NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xd3b NR NB VSS VSS sg13_lv_nmos w=1.5u l=2u ng=3
xsr NB RNG NR VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmn PB NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xd4 PB PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* ring
* A MIM capacitor sets each node, because gate capacitance alone made the frequency per
* current vary threefold over corners. The switches are short to keep their gates small.
xp1s A1 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xp1 R1 R3 A1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xn1 R1 R3 B1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xn1s B1 NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xc1 R1 VSS cap_cmim w=3u l=3u
xp2s A2 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xp2 R2 R1 A2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xn2 R2 R1 B2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xn2s B2 NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xc2 R2 VSS cap_cmim w=3u l=3u
xp3s A3 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xp3 R3 R2 A3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xn3 R3 R2 B3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xn3s B3 NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xc3 R3 VSS cap_cmim w=3u l=3u

* level restore
* The ring node ramps for tens of ns, so the first inverter is long to keep its crossover current low.
* Its trip point sits above mid-supply, which centers the duty cycle.
xp4 R4 R3 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1
xn4 R4 R3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xp5 CKO R4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xn5 CKO R4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* start level replica
* The ring needs a current in proportion to VDD, so most of the feed comes through resistors from
* VDD, not from the bias, which runs highest at the fast corner where the ring needs least. The
* share into SR bypasses the replica's Vgs, which is highest at ss and cold, where the ring needs more.
* Three V-to-I units keep the output resistance low for C_INT.
xmr1 VSTART IBIAS VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1      $ 0.28 uA
xmre RTOP IBIAS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ switch, opens with the bias off
xrrs RTOP VSTART VSS rppd w=0.5u l=3000u b=0                 $ 1.5 Mohm
xrrd RTOP SR VSS rppd w=0.5u l=2000u b=0                     $ 1.0 Mohm
xmr VSTART VSTART SR VSS sg13_lv_nmos w=1.5u l=8u ng=3
xrr SR VSS VSS rppd w=1.5u l=450u b=0

.ends ganfll_vco
