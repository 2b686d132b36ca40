"""The MASH in an ngspice deck: rtl/mash111.sv run by Icarus inside ngspice's d_cosim.

Bench glue, not part of the IP. The path of a deck that uses it:

    DIVL (analog, 1.2 V) -> adc_bridge -> d_cosim (Icarus: benches/lib/mash111_cosim.sv around
    rtl/mash111.sv) -> dac_bridge -> series source resistor -> kit sg13g2_buf_1 (transistors, from
    vddl) -> nets p0..p4, e0, e1

so the divider's program pins are driven by the kit's standard cells, never by a bridge.

Delays chosen (XSPICE defaults are 1 ns, far too slow for a 6.3 ns divider period):
  * adc_bridge rise/fall delay 1 ps, threshold at vddl/2 with in_low = in_high, so the clock never
    passes through X (0 -> X -> 1 would be two rising edges in Verilog);
  * d_cosim output delay 175 ps: the clock-to-output delay of the MASH's output flip-flops
    (sg13g2_dfrbpq_1 into a sg13g2_buf_1: 177.5 ps rising, 171.3 ps falling, from the schematic,
    benches/behavioural/ff_delay.py at tt, 1.2 V, 27 C);
  * dac_bridge edges 60 ps (the flip-flop's output edge into the buffer); 200 ohm source resistor;
  * the kit buffers then add their own transistor delay into the load the deck puts on p/e.
The modulus therefore reaches p/e about 0.3 ns after the DIVL rising edge that clocks it
(benches/behavioural/glue_test.py measures it), inside the 2 ns that the plan allows ("Varsyn
architecture", frequency plan). Timing contract (top/divider.sp): the MASH clocks on the rising
edge of DIVL, which comes 6 to 9 oscillator periods after DIV edge k; the modulus it sets there
is counted from DIV edge k+1 to k+2 (benches.lib.lockcheck.check, latency 1).

The wrapper logs each DIVL rising edge (time in s, the modulus now programmed, y, run) to
LOGFILE in the run folder; read_log() loads it.
"""
import os
import subprocess

import numpy as np

import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RTL = os.path.join(ROOT, "rtl", "mash111.sv")
WRAPPER = os.path.join(ROOT, "benches", "lib", "mash111_cosim.sv")

PINS = ["p0", "p1", "p2", "p3", "p4", "e0", "e1"]
FRAC_BITS = 20

# Chosen delays (see the module's docstring).
ADC_DELAY = 1e-12
COSIM_DELAY = 175e-12
DAC_EDGE = 60e-12
R_SOURCE = 200.0


def build(folder, n_int, frac, dither=1, logfile="mash_modulus.log", name="mash111"):
    """Compile the wrapper and the RTL with the words as parameters into FOLDER/NAME.vvp.

    Returns the absolute path of the .vvp. Raises on a word out of range or a compile error."""
    if not 14 <= n_int <= 28:
        raise ValueError("N_int %d outside 14..28" % n_int)
    if not 0 <= frac < (1 << FRAC_BITS):
        raise ValueError("frac %d is not a 20-bit word" % frac)
    if n_int == 28 and frac != 0:
        raise ValueError("N_int 28 only with frac = 0 (moduli end at 32)")
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.abspath(os.path.join(folder, name + ".vvp"))
    log = log_path(folder, logfile)
    cmd = ["iverilog", "-g2012", "-s", "mash111_cosim", "-o", vvp,
           "-Pmash111_cosim.N_INT=%d" % n_int,
           "-Pmash111_cosim.FRAC=%d" % frac,
           "-Pmash111_cosim.DITHER=%d" % (1 if dither else 0),
           '-Pmash111_cosim.LOGFILE="%s"' % log,
           WRAPPER, RTL]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog failed:\n%s%s" % (r.stdout, r.stderr))
    return vvp


def spice_lines(folder, n_int, frac, divl="divl", vddl="vddl", vss="0", vddl_value=1.2,
                rstn=None, run=None, outs=None, dither=1, prefix="mash",
                logfile="mash_modulus.log"):
    """Build the MASH for this run and return the deck lines that put it between DIVL and p/e.

    divl, rstn, run: analog 1.2 V nets (rstn and run default to tied high: the wrapper's power-on
    reset starts the modulator, and it acts from the first DIVL edge). outs: the seven output
    nets in the order p0..p4, e0, e1 (default those names). vddl_value: the corner's logic supply,
    the bridge's high level. The deck must include the kit's standard cells
    (benches.lib.spice.STDCELL_SPICE) and the lv MOS models.
    """
    vvp = build(folder, n_int, frac, dither=dither, logfile=logfile, name=prefix)
    outs = list(outs or PINS)
    if len(outs) != len(PINS):
        raise ValueError("seven output nets: p0..p4, e0, e1")
    x = prefix
    lines = ["* ---- MASH 1-1-1 by d_cosim (bench glue): N_int=%d frac=%d (%.8f), dither %s ----"
             % (n_int, frac, n_int + frac / float(1 << FRAC_BITS), "on" if dither else "off"),
             "C%s_ck %s %s 4f  $ wire estimate and the MASH's clock input" % (x, divl, vss)]
    ins_a = [divl]
    ins_d = ["%s_clk" % x, "%s_rstn" % x, "%s_run" % x]
    for tag, net, dnode in (("rstn", rstn, ins_d[1]), ("run", run, ins_d[2])):
        if net is None:
            lines.append("A%s_tie_%s %s %s_hi" % (x, tag, dnode, x))
        else:
            ins_a.append(net)
    # analog inputs through one bridge, tied ones from a digital pull-up
    bridged = [ins_d[0]] + [d for net, d in ((rstn, ins_d[1]), (run, ins_d[2])) if net is not None]
    lines.append("A%s_adc [%s] [%s] %s_adc" % (x, " ".join(ins_a), " ".join(bridged), x))
    lines.append(".model %s_adc adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
                 % (x, vddl_value / 2, vddl_value / 2, ADC_DELAY, ADC_DELAY))
    if rstn is None or run is None:
        lines.append(".model %s_hi d_pullup load=1f" % x)
    dig = ["%s_%s_d" % (x, p) for p in PINS]
    lines.append("A%s [%s] [%s] %s_cosim" % (x, " ".join(ins_d), " ".join(dig), x))
    lines.append('.model %s_cosim d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
                 % (x, spice.deck_path(vvp), COSIM_DELAY))
    ana = ["%s_%s_a" % (x, p) for p in PINS]
    lines.append("A%s_dac [%s] [%s] %s_dac" % (x, " ".join(dig), " ".join(ana), x))
    lines.append(".model %s_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
                 % (x, vddl_value, vddl_value / 2, DAC_EDGE, DAC_EDGE))
    for p, a, o in zip(PINS, ana, outs):
        lines.append("R%s_%s %s %s_%s_g %g  $ source resistance of the flip-flop output"
                     % (x, p, a, x, p, R_SOURCE))
        lines.append("X%s_%s %s %s_%s_g %s %s sg13g2_buf_1" % (x, p, o, x, p, vddl, vss))
    lines.append("* ---- end of MASH ----")
    return "\n".join(lines) + "\n"


def log_path(folder, logfile="mash_modulus.log"):
    """Where spice_lines() has the wrapper write its log."""
    return os.path.abspath(os.path.join(folder, logfile))


def read_log(path):
    """The wrapper's log: arrays (time s, modulus, y, run), one entry a DIVL rising edge."""
    a = np.loadtxt(path, comments="#", ndmin=2)
    if a.size == 0:
        return (np.zeros(0),) * 4
    return a[:, 0], a[:, 1].astype(int), a[:, 2].astype(int), a[:, 3].astype(int)
