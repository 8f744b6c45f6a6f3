ota_noise: input-referred noise of ifm_ota over the reconstruction band (.noise)
* Fixture as ota_ac: OUT and IPED held at 0.75 V (the integrating node's
* mid-ramp level), the differential input through 100 kOhm a side around
* {vcm}, IBIAS 2 nA from VDD, the delay cell as IDLY's load.
* Small-signal .noise at the zero-input operating point. The output is the
* current that the cell delivers into the integrating node, OUT plus IPED
* (the pedestal's noise is integrated with the signal), turned into a voltage
* by the bench's sensing source (1 V per nA). Input-referred means divided by
* the gain from the differential source, INP - INN before the 100 kOhm.
* The source resistors are noiseless here (noisy=0): they stand for the
* sensor, whose own noise (58 nV/sqrt(Hz) for the two) is not the cell's.
* Band: f_sig/16 to B = 1.05 f_sig (f_sig = 20 Hz slow, 200 Hz fast). The
* low end is one over the longest record that is scored (16 signal periods):
* slower noise stays nearly constant over a record and the gain-and-offset
* fit takes it out as offset. Flicker noise below it is left out.
* Figures:
*   vn_in_uv          rms over the band, OUT + IPED, referred to the input
*   vn_density_nv     density at f_sig, OUT + IPED, in nV/sqrt(Hz)
*   vn_in_out_only_uv rms over the band, OUT alone (the pedestal left out)
*   gm_noise_ns       |i_out / v_in| at f_sig, the gain the noise is divided by
* In fast mode the pedestal copies I_u from the 10 um reference diode 1:10,
* and so carries that diode's noise ten times over: there OUT + IPED is about
* twice OUT alone.
* Left out: the noise of the IBIAS reference (an ideal source here), of VDD,
* of the integrating capacitor's reset and of the comparator (comp_noise);
* the operating point moving with the input (+-100 mV in use, where the
* outer pairs carry more of the current).
.param fast=0
.param fsig={20 + 180*fast}
.csparam fsig={fsig}
VDD vdd 0 {vdd}
* differential source: vid split +-1/2 about {vcm} by the bench's ideal
* dependent sources, so that the gain is from INP - INN itself
Vcm cm 0 {vcm}
Vid vid 0 dc 0 ac 1
Ep inp_s cm vid 0 0.5
En inn_s cm vid 0 -0.5
Rsp inp_s inp 100k noisy=0
Rsn inn_s inn 100k noisy=0
IBIAS vdd ibias 2n
VFAST fast 0 {fast*vdd}
Vout out 0 0.75
Vped iped 0 0.75
* IDLY load: the delay cell itself, idle (IN = FIREB held high by a kit inverter)
Xdin 0 0 0 vdd vdd dly_in sky130_fd_sc_hd__inv_1
Xdly vdd 0 dly_in dly_out idly ifm_delay
XDUT vdd 0 inp inn out iped idly ibias fast ifm_ota
* bench sensing (noiseless): the currents into the held OUT and IPED as
* voltages, 1 V per nA
Hint nint 0 poly(2) Vout Vped 0 1e9 1e9
Hout nout 0 Vout 1e9
.control
set num_threads=1
* .noise needs ngspice's Sparse solver: with option klu, ngspice 45 refuses
* the analysis; set here, it holds whatever the netlist or a header says
option sparse
* values kept across analyses live in the const plot (defined before any)
let bad = 0
let flo = fsig/16
let fhi = 1.05*fsig
let dens = 0
let gmn = 0
let tot = 0
let toto = 0
* ---- density at f_sig, and the gain at f_sig
noise v(nint) vid lin 1 $&fsig $&fsig
if length(inoise_spectrum) = 1
  let dens = inoise_spectrum*1e9
  let gmn = onoise_spectrum/inoise_spectrum
end
* the zero-input gm is 8.5-115 nS; a gain far outside means a bad operating
* point. Written so that nan (a negative noise power) fails too
if not (gmn > 1 and gmn < 1000 and dens > 0)
  echo "ota_noise: no density or gain at f_sig ($&dens nV/sqrt(Hz), $&gmn nS)"
  let bad = 1
end
* ---- rms over the band, OUT + IPED
noise v(nint) vid dec 50 $&flo $&fhi
if length(inoise_total) = 1
  let tot = inoise_total*1e6
end
if not (tot > 0)
  echo "ota_noise: no integrated noise (OUT + IPED)"
  let bad = 1
end
* ---- rms over the band, OUT alone
noise v(nout) vid dec 50 $&flo $&fhi
if length(inoise_total) = 1
  let toto = inoise_total*1e6
end
if not (toto > 0)
  echo "ota_noise: no integrated noise (OUT)"
  let bad = 1
end
if bad = 0
  echo "vn_in_uv = $&tot"
  echo "vn_density_nv = $&dens"
  echo "vn_in_out_only_uv = $&toto"
  echo "gm_noise_ns = $&gmn"
else
  echo "ota_noise: FAILED"
  quit 1
end
.endc
.end
