# ifm_ota layout: Magic exits 0 on a script error

**What failed.** A mistyped command in layout/ifm_ota.tcl printed
`Error parsing "layout/ifm_ota.tcl": invalid command name ...` and Magic
(8.3.629, batch, -dnull) still exited 0, leaving a partial or stale layout.
The kit's helpers (sky130::via1_draw and others) also only print a message
("Via1 width must be at least 0.26um") and draw nothing when the box is too
small: they did so for every via when the script had set `units microns`,
since they read the box in Magic's default units.

**Cause.** Magic reports errors of a sourced script on its console and
carries on; the helpers return without an error.

**Fix.** `make layout` deletes the old GDS and .mag first, fails on any line
of the log that reads error (but "No errors found") or "must be at least",
and requires the script's last line, "ifm_ota: DRC clean", which it prints
only after Magic's full DRC counts zero. The script keeps Magic's default
units and gives coordinates with a unit suffix ("1.230um").
