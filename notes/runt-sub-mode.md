# Runt bench in SUB mode: a measure of the basic mode voided the run

**What failed.** The first runt run with SUB high (ss_cold, slow speed,
`signoff sim`, 2026-12-25) was voided twice. First the sink's current was
not among the saved vectors, so the charge measure found no `i(vsink)`.
Then every edge ran, but signoff voided the run because the measure of the
delay's trip point (`dt`, VDLY's node where its first inverter switches on
a spike) found nothing.

**Cause.** With SUB high the OR gate holds the delay's input high, so RST
never rises and the delay's first inverter never switches. The deck took
that measure on the first spike in either mode, and a failed measure that
other figures use voids the whole run.

**Fix.** The deck saves `i(vsink)` and takes the delay's measures only with
SUB low. In SUB mode it prints the figures that mean something there:
`resets` (edges with RST high, none allowed), `bracketed` (a spike and a
hold within +-4 mV, with no delay trip asked for), the trip point and the
smallest overdrive, and it writes one row an edge to runt_edges.dat, from
which benches/runt_post.py counts packets (recon/runt.py). The four SUB runs
then gave no packet without a spike, no spike without a packet, a largest
partial packet of 0.0003 to 0.0024% of Q_p, and edges down to 60 pV of the
trip point.
