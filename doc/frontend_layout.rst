Front-end layout
================

The front end (``ganfll_frontend``) is drawn by ``layout/ganfll_frontend.py``, a klayout.db script that
``make layout`` runs into ``build/layout/ganfll_frontend.gds``. Every device is the kit's PCell (rppd,
rsil, cmim, nmos, pmos, and ptap1 and ntap1 for the ties), and every size is read from
``ip/ganfll_frontend.spice``, so a change of a size there is drawn on the next ``make layout``. The
placement and the wiring are written out in the script for this block, and the layers, the schematic
reader, the row transistor, the channel lanes and the finger capacitors come from ``layout/sheet.py``,
which the drivers' script shares. ``make layout-png`` draws the picture below from the same GDS.

.. image:: frontend_layout.png
   :width: 500

Floorplan
---------

The capacitor array sits on top, inside a ring of shorted 5 µm cmim dummies. Under it runs one row of
devices with an M3 channel above it:

* the TC switches and their inverters, then the rsil and TC segments of R2;
* the divider row (R1 and R2's rppd part);
* the reset PMOS, R0 as four segments, and the discharge T-switch with its dummy at R0's grounded end;
* the sampling switches at the right-hand edge, where SC0 and STAP are labelled for the integrator.

The discharge devices are mirrored, so DIS and DISB leave at the bottom of the row on their own M3
lines and never enter the channel that carries c0 and the tap. c0 and the tap are the top tracks of
the channel, over VDD, so no switched line runs beside them.

Divider
-------

R1 (18 units) and R2's rppd part (5 units) are rppd segments of one length (38.655 µm) and width, all
vertical, in one row of 25 at a 2 µm pitch. R2's units sit at positions 4, 8, 12, 16 and 20, and R1's
at the other positions from 1 to 23, so both centroids are at position 12. Positions 0 and 24 are
dummies tied to VSS. R1 turns at alternate ends, on M1 between neighbours and on M2 over an R2 unit.
R2 is linked on M3. The rsil segments and the TC switches sit to the left of the row.

Capacitor array
---------------

Each row of the array holds its caps with their switches right under them, so a bottom plate that
floats while its bit is off is wired only a few µm. The switches are mirrored: gates and the other
driven nets leave downwards to lanes under the row, and the floating nets (cb, sb, sfix, pre, f, fs,
sfm, fs2, fc and sft) go upwards to short collectors just under the caps.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Row
     - Caps
     - Switches under them
   * - 1
     - finger capacitor, sfixa, cfixa, sfixb, cfixb, sfixc, xcpre
     - xms, xmsg, xmsr, xmsp, xmpre
   * - 2
     - bit 5: copy, half, copy, half, copy
     - its eight switches
   * - 3
     - bits 4 and 3, each as in row 2
     - their switches
   * - 4
     - bits 2, 1 and 0, each as in row 2
     - their switches
   * - 5
     - cf0 to cf5, cfine, csera, cserb
     - each xmf under its cap, xmfrst, the fine inverters
   * - 6
     - the three copies of each fine cap, of sfine and of cser
     - each xmsfb under its copies, the slow-range T-switch

In rows 1 to 4 the fast-range part of each group is split in two halves placed between the three copies
(copy, half, copy, half, copy), so the fast part and the copies share one centroid in x and every cap
of the group one centre line in y. A linear gradient then scales both alike and leaves T_slow/T_fast
unchanged. The fine bank (rows 5 and 6) is not interleaved. Its share of C0 is about 1%.

Row 1 begins with a metal finger capacitor from c0 to sfix, 54 fingers of 0.2 µm at a 0.41 µm pitch
on M2, M3 and M4, as tall as the fixed copies. The sfix fingers hang from a bus on the copies' M3 line
under the caps, and the c0 fingers from a bus that goes up to the row's TopMetal1 sheet. It gives the
slow range the wiring capacitance that keeps T_slow/T_fast at four over the MIM corner (see
doc/design_notes.rst). It is drawn from ``MOM_FINGERS`` in the script, not from the schematic, because
wiring is not a device there.

The top plates on c0 share one TopMetal1 sheet in each row, and the sheets join a TopMetal1 spine on
the right, which lands on the channel's c0 track next to R0. A switched top plate (the fine caps) goes
down a TopMetal1 tab to an island below its cap, and the bottom plates of those caps share one M5
plate on VSS.

Labels
------

Every port is labelled on metal in the top cell: on its channel track, on its corridor line beside the
array (FT[11:0], RNG, RNGB) or on its own line (DIS, DISB). The inner nets that the benches probe, c0 and
tap, are labelled on their tracks, so the benches find them in the extracted netlist, under a layout
fault too.

Sizes from the extraction
-------------------------

The extraction adds about 200 fF on c0 (mostly the TopMetal1 plates and the spine), 54 fF on the
floating fixed copies, 996 fF from c0 to sfix (the finger capacitor) and 7 to 36 fF on each coarse bottom
plate. The cap sizes in the schematic are set on the extracted netlist at the typical corner: the fixed
part so that code 0x800 is near 100 ns again, the coarse bits so that they stay binary, cfine so that the
fine span covers 1.03 coarse steps, and the copies so that each copied bit gives four times its fast
step. The fixed copies and the finger count were then set together on the extraction at all three
corners, and bits 4 and 5 of the copies moved slightly, to center T_slow/T_fast. The schematic alone
therefore locks about 14% short, its slow range lacks the finger capacitor, and only the extracted netlist
is signed off.
