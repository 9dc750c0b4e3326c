Drivers layout
==============

The switch and clock drivers (``ganfll_drivers``) are drawn by ``layout/ganfll_drivers.py``, a klayout.db
script that ``make layout`` runs into ``build/layout/ganfll_drivers.gds``, next to the front end. Every
transistor is the kit's sg13_lv_nmos or sg13_lv_pmos PCell, drawn with the same gate bar, M2 bars and
stubs as the front end's devices, and every size is read from ``ip/ganfll_drivers.spice``. The ties are
ptap1 and ntap1 PCells. ``make drivers-png`` draws the picture below from the same GDS.

.. image:: drivers_layout.png
   :width: 700

Floorplan
---------

The 78 transistors stand in one row of columns, each with a PMOS over its NMOS, 140 µm wide and 21 µm
high. Between the NMOS and the PMOS runs a channel of M3 lanes, VSS at the bottom, VDD at the top and
seven signal lanes between them. The NMOS come up to their lanes on M2, and the PMOS are mirrored and
come down on M4, so the stubs of the two rows never meet. The NMOS have the tops of their active areas
on one line, so every stub starts at the same height and each PMOS and NMOS pair on a net costs the same
9.7 µm of stubs, whatever the lane. A column of ties (ntap1 over ptap1) comes at most 36 µm after the
last, so no device is more than 18 µm from one, within the kit's latch-up distance of 20 µm.

The discharge gates close the row on a channel of their own, only three lanes high, with the supplies on
M2 rails under the NMOS and over the PMOS instead of in the channel. Their NMOS are lifted by 1.4 µm and
their PMOS lowered onto the channel's first three lanes, so a pair costs 3.7 µm of stubs there. The tie
column at the left of this part joins the rails to the channel's VSS and VDD lanes, and feeds the gates
of the always-on transmission gate (xtg) on two short lanes of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Columns, left to right
     - Devices
   * - enable and reset
     - xena1, xena2, xrst1, xrst2, xrst
   * - sample, integrate, clamp, range
     - xsmp1 and xsmp2, then the same pairs for int, clp and rng
   * - clock output
     - xck4, xck3, xck2
   * - flip-flop clock
     - xck1, xfck0, xfcks, xfck1, xfck2, xfck3
   * - master
     - xfm1, xfm4, the NOR xfm2 (two devices in each row), xfm3
   * - slave
     - xfs1, xfs4, xfs2, the NOR xfs3
   * - discharge gates, on the short channel
     - xdis1, xtg, xdisb3, xdisb4, xdis2, xdis3, xdis4

Discharge flip-flop
-------------------

The flip-flop is kept in signal order, so its latch nets span two to four columns. The clock generator
sits between the clock output chain and the master. CKI therefore reaches both of its loads (xck1 and
xfck0) in neighbouring columns, 3 µm apart, and CKP and CKN run side by side over the same span, from
their drivers to the slave's keeper gate. The flip-flop's clock (CKF, from xfck1) and the output
clock chain's CK1 (from xck1) share one lane of the channel over separate spans.

The discharge window depends on how CKP couples into the latch, and the lane order was chosen on the
extraction at typical with the drivers bench. CKP runs beside MASTER and Q. Its kick into MASTER at the
capture edge offsets the extra wiring load on MASTERB, which slows the DIS rising edge more at low
supply. With CKP beside MASTERB the window moved 49 ps/V, and with both clocks on the outer lanes it moved
28 ps/V (see doc/design_notes.rst).

Discharge outputs
-----------------

The schematic lets DIS and DISB cross mid-supply together, so that the dummy takes the switch's charge
as the switch opens. Each chain is drawn as a run of neighbouring columns (xtg, xdisb3, xdisb4 and xdis2,
xdis3, xdis4), so each stage drives the next over one column. The two chains are not alike, though. The
DISB chain starts with an always-on transmission gate of 0.15 µm devices, and it is slowed far more by
its wiring than the inverters of the DIS chain are by theirs. With the chains drawn this way but without
the capacitor below, DISB rose 51 ps after DIS fell at typical, against 1.3 ps on the schematic, and the
range ratio fell by 0.010. Equal lengths of wire do not give equal delays here, so the paths are matched
in delay. A metal finger capacitor from D2 to VSS (12 fingers of 0.2 µm on M2 to M4, 1.9 µm high, under
the VSS rail) holds DIS back by as much as the wiring holds DISB back.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Stage
     - DIS chain
     - DISB chain
   * - after the split at D1 (6.0 fF)
     - D2, 9.7 µm and the finger capacitor, 13.0 fF
     - D2B, 9.5 µm, 2.8 fF
   * - second
     - D3, 11.2 µm, 4.6 fF
     - D3B, 9.7 µm, 3.2 fF
   * - output
     - DIS, 5.2 µm, 4.8 fF
     - DISB, 4.2 µm, 2.6 fF

The lengths count track and stubs, and the capacitances are Magic's extraction. The finger count was
set on the extraction with the range bench, where T_slow/T_fast moves by about 0.0013 per finger and the
limits of 3.996 to 4.004 leave a band of about one finger between the typical and fast corners.

Labels
------

Every port is labelled on its M3 track, at the track's left end. MASTER, MASTERB, SLAVE and Q are
labelled too, because the front end's benches set them with ``.ic`` before a run, so they must keep
their names in the extracted netlist.

Extraction
----------

Magic extracts 214 fF of wiring capacitance. The flip-flop nets carry 9 to 16 fF each (CKI 5.3, CK1 16.3,
CKP 13.8, CKN 13.6, MASTER 10.7, MASTERB 11.9, SLAVE 9.4, Q 8.5 fF), mostly from the stubs across the
channel. The drivers bench (``benches/drivers_supply.py``) was run at typical only, with the front end and
the drivers both extracted, through ``signoff sim`` on a copy of signoff/ganfll.toml that gives the
drivers their layout. The first column is the CI run of 5f6f0ef, which had the drivers' schematic.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure at typical
     - Schematic drivers
     - Extracted drivers
   * - window_ps_per_v (limit ±5)
     - +0.34
     - -12.37
   * - delay from the VCO edge to DIS rising, 1.08 V / 1.32 V
     - 598 / 387 ps
     - 1485 / 963 ps
   * - window minus one VCO period, 1.08 V / 1.32 V
     - -2.1 / -2.0 ps
     - -7.4 / -10.4 ps
   * - discharge_edge_ps
     - 71.6 (DIS)
     - 77.2 (DIS)
   * - other_edge_ps
     - 304.9 (RSTB)
     - 362.9 (ENA)

The window moved -12.4 ps/V, outside the whole loop's limit of ±5 ps/V. With every device in the one wide
channel it moved +0.62 ps/V, and it moved to -11.9 ps/V when the discharge gates got their short channel,
before the finger capacitor. Since then the flip-flop's clock has its own net and the master's pull-down is
0.26 µm, which holds the schematic within 1.1 ps/V at every corner. The same copy of the configuration at
commit 92ed803 gives -50.9 ps/V (typical), -121.6 (slow) and -26.1 (fast) with the extracted drivers, because
the narrower pull-down is slowed more by MASTERB's wiring at low supply. signoff/ganfll.toml still
simulates the drivers' schematic, and the window must be brought back within its limit on the extraction
before the drivers' layout goes into that configuration.
