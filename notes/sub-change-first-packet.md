# SUB raised while running: the sink's bias starts from the wrong level

**What failed.** The sub_change record raises SUB at cycle 45.3 of a running
basic-mode record at zero input. Two runs showed two faults.

- ss_cold, slow: SUB rose in the middle of a window. The first crossing
  after it came at edge 61, 1.57 ms later, and its packet took VINT from
  0.905 V to 0.78 V, about 0.12 V, where the later packets take 0.15 V. The
  first SUB window was 13 cycles long against the settled 15 to 17, so
  unmarked_wrong_windows = 1 and sub_change_wrong_slow is missed.
- ff_hot, fast: SUB rose in the FIRE cycle of edge 45, with RST high. The
  sink started at once and pulled VINT from VRST to 0.05 V by the end of the
  cycle, about 2.7 packets. UNDER marked the 38 edges that followed. The
  first crossing came 64 cycles after the edge, which was more than the
  first record (SUB low again at cycle 150) could hold, so it gave no
  figure.

**Cause.** While SUB is low, ifm_sub holds ngate at VSS (XMngoff) and turns
off its PMOS mirror with the header XMhead, and the mirror's gate pgate
drifts down to 0.70-0.78 V. When SUB rises, the two nodes start from
opposite sides. pgate is about 1.2 V below VDD, so for the first few tenths
of a cycle the mirror feeds several uA into the sink's diode. ngate
overshoots to 0.43 V and ncas to 1.03 V (ff_hot, fast, i(VDD) 6 uA). If FIRE is
high, the sink then draws far more than its packet rate. Once that burst is
over, ngate and its 10 pF of MIM settle through I_u alone. At ss_cold, slow,
ngate was still 9 mV below its level (0.354 V against 0.363 V) at the first
packet, 1.57 ms after the edge, and in weak inversion 9 mV is about a
quarter of the current. Both nodes were within 0.5 mV of their level at the
second packet, 2.9 ms after the edge. These node voltages come from scratch
runs of the sub_change deck with the sink's nodes saved: ss_cold, slow,
95 cycles, and ff_hot, fast, 60 cycles, on 2026-12-25.

Two more scratch runs of the same deck, with the edge moved by n_rise,
show that the outcome depends on where SUB rises.

- ss_cold, slow, SUB rising in the FIRE cycle of edge 30 (120 cycles): VINT
  stayed at VRST. There was no dump at 1.62 V and 0 C. The first packet
  came 3.0 ms after the edge and its window was right (16 cycles).
- ff_hot, fast, SUB rising in the middle of a window (n_rise 33,
  130 cycles): the first packet, 0.12 ms after the edge, took 0.207 V
  against 0.19 V later, because ngate was still above its level. Its
  window was 16 cycles against 15, which is within the tolerance.

**Fix.** ngate is now stepped to near its level when the sink is released,
and the release waits for the end of a FIRE cycle that was already running
when SUB rose.

- Two of ngate's eight MIM units (2.5 pF) sit on a node that an inverter
  drives high at the release. The step lifts ngate by about a fifth of VDD,
  so only the last few tens of mV come through I_u. A step past the level is
  the safe side, because the diode then pulls ngate down at a current that
  grows exponentially with the excess.
- A node hold replaces subb on XMngoff. It is set while SUB is low and
  cleared by a kit nor2 of FIRE and subb, so when SUB rises inside a FIRE
  cycle ngate stays at VSS until FIRE falls. A long keeper holds it low once
  cleared. While FIRE is high after such an edge, hold floats on 50 fF, and
  a leaker (L 20 on IBIAS, switched by en) lets it rest low if FIRE and SUB
  are both held high, as in the sub bench's static copies.

With this cell (notes/attempts/sub_change_wrong-3.md), the ss_cold, slow
run gives unmarked_wrong_windows = 0, and the first packet after SUB rises
is 0.155 V against 0.151-0.153 V later. In the ff_hot, fast run, VINT is
reset to VRST in the FIRE cycle in which SUB rose, UNDER stays low, and the
first packet is 0.189 V against 0.185-0.188 V later. Every sub row is met
at tt, ss_cold and ff_hot in both speeds, with the settled packets within
0.05 mV of the old cell's, and the static current with SUB low rises by
1-7 pA (75 pA at ff_hot). Attempts 1 and 2 are recorded in the same
folder. The sub_change record was lengthened to 350 cycles (SUB low again
at cycle 200), so that the ff_hot run gives its figures.
