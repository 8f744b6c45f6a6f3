"""Parameter file of the real-number model (model/ifm_model.sv) from the
blocks' own runs at one corner and mode.

Each figure comes from a block deck, as that deck prints it:

    i_ped     ota_dc.iped_na      pedestal current into VINT
    I_out(v)  ota_dc.dat          the OTA's DC transfer, OUT held at 0.75 V
    tau_g     ota_ac.tau_g_us     group delay at f_sig
    c_int     integ.cint_pf       capacitance at VINT, reset switch off
    v_os,cmp  comp.offset_mv      trip point, INP - INN
    t_spike   comp.delay_ns       CLK to FIRE at 1 mV overdrive
    tau_r     delay.tau_r_us      FIREB rising to RST falling, IDLY from the OTA
    t_rst_on  delay.rst_delay_us  FIREB falling to RST rising (runt filter)
    v_under   under.skew_mv       under-range trip point, VINT - VRST
    t_under   under.delay_ns      CLK to UNDER
    vn_ota    ota_noise.vn_density_nv   input-referred density at f_sig
    vn_cmp    comp_noise.vn_in_uv       input-referred rms a decision
    i_sink    sub.dvp_idle11_mv the packet on C_int, as c_int dvp / T

and the corner's levels (VTH, VRST, VDD) and the mode's clock period.
i_sink is asked for only for the SUB mode (sink=True). It is the sink's
mean current over FIRE's cycle, not its settled current (sub.isink_na),
because the sink reaches that only after a start of 20-50% of T
(notes/model-sub-packet.md) and the comparator sees the packet whole.
The packet is the sub bench's second one, 11 idle cycles after the first,
because the sink starts harder the sooner it was last on, and in the
modulator it was last on 9 to 27 cycles before.
Nothing is defaulted: a missing figure is an error.
"""

import math

import numpy as np

# (parameter, bench, figure, scale to SI)
FROM_RUNS = [
    ("i_ped", "ota_dc", "iped_na", 1e-9),
    ("tau_g", "ota_ac", "tau_g_us", 1e-6),
    ("c_int", "integ", "cint_pf", 1e-12),
    ("v_os_cmp", "comp", "offset_mv", 1e-3),
    ("t_spike", "comp", "delay_ns", 1e-9),
    ("tau_r", "delay", "tau_r_us", 1e-6),
    ("t_rst_on", "delay", "rst_delay_us", 1e-6),
    ("v_under", "under", "skew_mv", 1e-3),
    ("t_under", "under", "delay_ns", 1e-9),
    ("vn_ota", "ota_noise", "vn_density_nv", 1e-9),
    ("vn_cmp", "comp_noise", "vn_in_uv", 1e-6),
]
SINK = ("i_sink", "sub", "dvp_idle11_mv", 1e-3)   # scaled by c_int / t_clk
NOISE_STEPS = 50   # OTA noise drawn 50 times a clock period

# parameters printed by the benches, in readable units: (name, parameter, scale)
PRINTED = [
    ("c_int_pf", "c_int", 1e12),
    ("i_ped_na", "i_ped", 1e9),
    ("tau_g_us", "tau_g", 1e6),
    ("tau_r_us", "tau_r", 1e6),
    ("t_rst_on_us", "t_rst_on", 1e6),
    ("v_os_cmp_mv", "v_os_cmp", 1e3),
    ("t_spike_ns", "t_spike", 1e9),
    ("v_under_mv", "v_under", 1e3),
    ("t_under_ns", "t_under", 1e9),
    ("vn_ota_nv", "vn_ota", 1e9),
    ("vn_cmp_uv", "vn_cmp", 1e6),
    ("i_sink_na", "i_sink", 1e9),
]


def params_from_runs(figures, t_clk, vth, vrst, vdd, sink=False):
    """The model's scalar parameters; figures[bench][name] = value. With
    sink, also the SUB mode's sink current, the packet over one period."""
    params = {}
    for name, bench, figure, scale in FROM_RUNS + ([SINK] if sink else []):
        try:
            value = figures[bench][figure]
        except KeyError:
            raise ValueError(f"{bench}.{figure} not printed: parameter {name} can't be set") from None
        if not math.isfinite(value):
            raise ValueError(f"{bench}.{figure} = {value!r} is not finite")
        params[name] = value * scale
    for name, value in (("t_clk", t_clk), ("vth", vth), ("vrst", vrst), ("vdd", vdd)):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a positive level")
        params[name] = value
    params["t_noise"] = t_clk / NOISE_STEPS
    if sink:
        params["i_sink"] *= params["c_int"] / t_clk
    for name in ("c_int", "tau_g", "i_ped", "i_sink"):
        if name in params and not params[name] > 0:
            raise ValueError(f"{name} = {params[name]!r} is not above zero")
    for name in ("t_spike", "t_under"):
        if not 1e-9 <= params[name] <= 100e-9:
            raise ValueError(f"{name} = {params[name]:.3e} s: the pins follow the edge by 1 to 100 ns")
    if not params["v_under"] < 0:
        raise ValueError(f"v_under = {params['v_under']!r} V is not below VRST")
    if params["tau_r"] < 0 or params["t_rst_on"] < 0 or params["vn_ota"] < 0 or params["vn_cmp"] < 0:
        raise ValueError("a delay or a noise figure is below zero")
    return params


def check_table(vid, iout):
    """The OTA's DC transfer as the model reads it: increasing input, finite."""
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vid.ndim != 1 or vid.shape != iout.shape or vid.size < 3:
        raise ValueError("OTA transfer: need equal flat arrays of 3 points or more")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(iout))):
        raise ValueError("OTA transfer: a value is not finite")
    if np.any(np.diff(vid) <= 0):
        raise ValueError("OTA transfer: input not increasing")
    if not (vid[0] < 0 < vid[-1]):
        raise ValueError("OTA transfer: the sweep does not hold zero input")
    return vid, iout


def write_params(path, params, vid, iout, comment):
    """The parameter file: '# ' comment lines, 'name value' lines, then
    'ota v i' lines of the DC transfer."""
    vid, iout = check_table(vid, iout)
    with open(path, "w") as f:
        for line in comment:
            f.write(f"# {line}\n")
        for name in sorted(params):
            f.write(f"{name} {params[name]:.9e}\n")
        for v, i in zip(vid, iout):
            f.write(f"ota {v:.9e} {i:.9e}\n")


def printed(params):
    """(name, value) pairs that the benches print, in readable units."""
    return [(name, params[key] * scale) for name, key, scale in PRINTED
            if key in params or key != SINK[0]]
