"""Design constants the tag's processor knows, one set a mode.

The processor rebuilds the input from clock-edge indices alone; everything
else it needs is fixed by design and listed here.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Mode:
    """One speed range of the modulator."""

    name: str
    T: float       # clock period, s
    tau_r: float   # refractory delay after the cycle of the spike, s
    tau_g: float   # nominal OTA group delay, s (windows shift earlier by it)
    f_sig: float   # signal frequency the range is built for, Hz
    band: float    # reconstruction band B of the sinc basis, Hz

    @property
    def cycles_per_period(self) -> float:
        return 1.0 / (self.f_sig * self.T)


# Reconstruction band B = 1.05 f_sig: the signal must lie inside the band,
# and each further step of band lets more of the clock's quantization error
# through.  On the ideal clocked IF (slow mode, 8 phases, 5-30 pF) the mean
# SER with fit at 1.05 f_sig is within 0.6 dB of B = f_sig, and falls by up
# to 6.5 dB (most at many spikes a period) at 1.25 f_sig and by up to 10 dB
# at 1.4 f_sig.  The ideal unclocked IF gives over 70 dB at 1.05 f_sig.
BAND_OVER_SIGNAL = 1.05

SLOW = Mode(
    name="slow",
    T=100e-6,
    # main at tt, slow mode (make sim BENCH=main CORNER=tt FAST=0, schematic,
    # 2026-12-24): FIRE falling to RST falling, 9.43 us mean (9.27-9.67 us)
    tau_r=9.4e-6,
    # ota_ac at tt, slow mode, extracted OTA (2026-12-24): 71.2 us
    tau_g=71e-6,
    f_sig=20.0,
    band=BAND_OVER_SIGNAL * 20.0,
)

FAST = Mode(
    name="fast",
    T=10e-6,
    # main at tt, fast mode (schematic, 2026-12-24): 1.136 us mean (1.08-1.14 us)
    tau_r=1.14e-6,
    # ota_ac at tt, fast mode, extracted OTA (2026-12-24): 13.0 us
    tau_g=13e-6,
    f_sig=200.0,
    band=BAND_OVER_SIGNAL * 200.0,
)

MODES = {"slow": SLOW, "fast": FAST}


def mode_for(fast: bool) -> Mode:
    """The mode selected by the FAST pin."""
    return FAST if fast else SLOW
