# encoder flow: more cells than planned

**What failed.** Synthesis of rtl/ifm_encoder.sv was expected at about
100-200 cells; the flow's area script (ABC_AREA = 1) gave 526 cells
(4,134 um2).

**Cause.** The RTL holds 82 flops: the two-flop reset synchroniser, the two
falling-edge samples, the 12-bit count with started and under_seen, the
4-word queue (48), fill (3), word (12) and strobe. Each queue bit picks
between its neighbour and up to three new words at a position set by fill,
which is most of the ~330 gates. Yosys's standard reader (read_verilog -sv)
and read_slang give the same flops and, with a plain abc mapping, 364 and
356 cells, so the count is the design's, not the frontend's.

**Fix.** The flow's default (speed) script against the 10 us period maps
smaller: 410 cells, 3,966 um2 (flow/config.mk leaves ABC_AREA unset). Fewer
cells need a smaller RTL (a 3-deep queue, or the words pushed from fewer
sources), which is outside the flow.
