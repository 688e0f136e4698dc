A write right after a suppressed zero write
===========================================

With ZWS high, a zero write is suppressed: brz_zero_detect raises ZERO, and WR_EN, the NOR of
en_n, we_n and ZERO in brz_clock, stays low for the cycle. A write of non-zero data in the next
cycle opened its write wordline later than a write after a written word, when WDATA came late.

Failure
-------

WR_EN's pull-up is a stack of three pfets: MWRP3 (gate ZERO, 8 um) from VPWR to wr_t, MWRP1
(we_n, 6 um) from wr_t to wr_s, and MWRP2 (en_n, 6 um, hvt) from wr_s to WR_EN. In the high phase
of a suppressed write en_n and we_n are low and ZERO is high, so MWRP1 and MWRP2 are on and
connect wr_t and wr_s to WR_EN, which MWRN3 holds low. Both nodes discharge into it, down to near
the pfets' threshold, and MWRP3 is off. In the next low phase nothing restores them while ZERO
stays high. When the next write's WDATA arrives late, ZERO falls only shortly before en_n, and
MWRP3 must first charge wr_t and wr_s before WR_EN can rise.

Plain ngspice runs of the setup bench's deck as ``signoff sim`` wrote it at ss_1v62_0C (extracted
column), cut down to edge 1 right after a suppressed write, gave, from CLK at half VDD:

.. list-table::
   :header-rows: 1

   * - Source lead of WDATA
     - ZERO falls
     - wr_t when en_n falls
     - write wordline at 90 %, against the 1.0 ns lead
   * - 1.0 ns
     - -88 ps
     - 1.62 V
     - reference
   * - 0.4 ns
     - +477 ps
     - 1.07 V
     - +11 ps
   * - 0.35 ns
     - +526 ps
     - 0.94 V
     - +48 ps

The setup bench's masked WDATA edges all followed a written word, so no bench of the sign-off
held this order. With the order added (below) and the landed circuit, the setup bench at
ss_1v62_0C gave input_setup_wdata 0.448 ns, a miss against the published 0.4 ns.

The WDATA latch and the zero detect were not compared between the two orders on their own. With
wr_t and wr_s restored (below), the push at a lead of 0.25 ns came within 2.4 ps of the one
after a written word.

Fix
---

Two pfet_01v8_hvt of W 0.5 um, gate on CLK, restore wr_t (MWRP4) and wr_s (MWRP5) to VPWR while
CLK is low. The low phase charges them from the 0.93 V that a suppressed write leaves, whatever
ZERO does, so a late ZERO finds the stack charged, as after a written word. They are off in the
high phase, before en_n falls, so they never fight WR_EN's pull-down. In the high phase of a
suppressed write they are off with about 0.7 V across them, and hvt keeps that small. They add
1 um of gate to CLK. The order of the stack is kept: en_n nearest WR_EN keeps every write's
wordline as fast as before, where ZERO nearest WR_EN would have put the discharged inner node on
the path of every write.

With the fix, the same cut-down runs at ss_1v62_0C gave wr_t 1.61 V when en_n falls at every
lead, and the wordline 1 ps earlier than the reference at a lead of 0.3 ns (ZERO falling
+571 ps) and 50.4 ps later at 0.25 ns (ZERO falling +613 ps, after en_n). At 0.25 ns WR_EN waits
for ZERO itself, as it did after a written word, where the push was 48 ps at the same lead.

Bench
-----

ZWS is now high from the start of the setup bench, so its first edge at 5 ns is a suppressed
zero write (word 15 keeps the 0 of its clearing), and edge 1, the masked write of a 1 whose
WDATA is stepped toward the edge, follows it at every corner. The reference run, with every
source 1.0 ns ahead, follows it too.

``signoff sim signoff/brinz.toml setup --corner C`` (extracted column, schematic periphery), the
landed bench and circuit against the new order with the fix, in ns at the pins:

.. list-table::
   :header-rows: 1

   * - Corner
     - WDATA before
     - WDATA after
     - RADDR0, WADDR before / after
     - WE before / after
     - ZWS before / after
   * - tt_1v80_27C
     - 0.184
     - 0.135
     - 0.134 / 0.135
     - 0.134 / 0.135
     - 0.107 / 0.108
   * - ss_1v62_0C
     - 0.297
     - 0.352
     - 0.204 / 0.205
     - 0.204 / 0.205
     - 0.099 / 0.098
   * - ff_1v98_100C
     - 0.129
     - 0.129
     - 0.129 / 0.129
     - 0.129 / 0.129
     - 0.109 / 0.110
   * - fs_1v62_0C
     - 0.189
     - 0.190
     - 0.137 / 0.138
     - 0.137 / 0.138
     - 0.113 / 0.114
   * - sf_1v98_100C
     - 0.183
     - 0.183
     - 0.131 / 0.132
     - 0.131 / 0.132
     - 0.099 / 0.100

input_setup_wdata is met at every corner in the new order. At ss it passed the lead of 0.3 ns
and failed 0.25 ns by 0.4 ps over the 50 ps bound, so its figure is the arrival at 0.3 ns,
0.352 ns, where the landed order passed 0.25 ns with 2 ps to spare. It keeps 48 ps to the published
0.4 ns, less than the 0.1 ns that the address setup keeps. At tt the new order passed every lead
down to the last: the reference run follows a suppressed write too, and the bench compares each
lead with it.

The clock block bench (``signoff sim benches/crossings.toml clock``, schematic) moved by at most
1.2 ps at the five corners, from the 1 um of gate that the two pfets add to CLK: CLK to RD_EN
762.3 to 762.6 ps at ss, CLK to OPEN 99.3 to 100.5 ps, and the replica and precharge delays by
under 0.3 ps.

In ``.ci/run`` on a clean clone of commit 72a570d, with this fix and the nullify driver's
change, the setup bench printed the figures above and took 1.5 to 1.8 minutes a corner, and 1.1 to
1.5 in the run of 1375e12 with the same figures (1.2 to 1.6 in the run of 6c12c77). The zero-write saving at tt_1v80_27C moved from 121.2 to 144.4 fJ,
within the bench's step error of about 50 fJ, and the patterns supply current at tt from 0.495
to 0.497 mA.

ZERO's wire
-----------

The setup bench and brz_macro give ZERO 10 fF of wire. Once the write row is drawn above the
array ZERO runs about 100 um, and its wire then comes from that extraction; until then the
figure above stands on the estimate. As a measure of the sensitivity, the whole setup bench at
ss_1v62_0C with 30 fF on ZERO (a plain ngspice run of the deck that ``signoff sim`` wrote, with
that one capacitor changed) gave the same passes and failures and the same figures: WDATA
0.352 ns, the address and WE 0.205 ns, ZWS 0.098 ns.
