# encoder flow: the RTL path resolved into the kit's platform folder

**What failed.** The first run of the stock flow stopped at once: `No rule
to make target '/opt/orfs/flow/platforms/rtl/ifm_encoder.sv'`.

**Cause.** flow/config.mk found the project's root from its own place with
`ENCODER_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)`. `?=` is
expanded when the variable is used, by which time the flow had included the
platform's config.mk, so the last makefile read was that one.

**Fix.** `ENCODER_ROOT := ...` inside `ifndef ENCODER_ROOT`: expanded while
config.mk is the file being read, and exported so the flow's sub-makes keep
it (flow/encoder_flow.sh also exports it).
