"""Divider bench: top/divider.sp on transistors, loaded by the PFD, from the start-up deck's state.

The chain counts the sequencer's moduli (benches/divider/seq.sv, clocked on DIVL as the MASH is).
The main group of decks: `ring` runs the ring at its absolute maximum (band 0, VCTRL at vdd
through R1) and gives the frequency and levels for `source`, a differential sine 5 % above it;
`ret` reads cell 1's modulus-return slack at 4.4 GHz; `ch3500` is clocked at 3.5 GHz. The
channels group (argument `channels`) runs `ch1875` and `ch2500`, and reads the program window
after an 11-cycle followed by a four-cell cycle in the first. A channel deck is clocked by a
differential sine at the channel's frequency through the ring's 50 Ohm, at the levels that the
ring deck measures, takes the moduli that the MASH uses there (N_int - 3 to N_int + 4), and reads
DIV's delay spread at the PFD's pin. The two groups are two signoff benches.

A cycle runs from DIV's rising edge a to the next and must count what P and E held at a, in
clock edges between the two DIV edges (each DIV edge taken at its clock edge less the median
delay). DIV's delay is its rising edge at the PFD's pin less the last clock edge before the DIV
latch's output rises. The edge time's error is the largest time step around the edges read
(`div_edge_step_ps`); DIVIDER_FINE=1 reruns the channel decks at half the step and a
tenth of reltol for the comparison recorded with the divider's attempts.
"""
import concurrent.futures as cf
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import spice  # noqa: E402

SEQ = os.path.join(spice.ROOT, "benches", "divider", "seq.sv")
COSIM_DELAY = 175e-12   # as benches/lib/mash.py: the MASH's output flops into a kit buffer
DAC_EDGE = 60e-12
R_SOURCE = 200.0        # the sequencer flops' source resistance into the kit buffers
T_RAMP = 1e-9
T_START = 27e-9         # the start-up deck, from rest: ptat within 2 % after a 1 ns ramp at every
                        # corner (ptat bench)
START_STEP = 50e-12     # its time step at most: the clock is held, nothing switches
START_RAMP = False      # True: each deck ramps its own supplies (27 ns more a deck)
T_GO_RAMP = T_START
T_GO_OP = 2.5e-9        # from the start-up state the ring (and the source) runs at full swing
                        # within 0.3 ns; a cycle is counted only with 2 ns of steady clock before it
SKIP = 0                # DIV edges after `go` left uncounted: P and E change only on DIVL's edges,
                        # so the first cycle after `go` counts what it held at its start as well
F_RET = 4.4e9           # DR8
# The program window ("Varsyn block interfaces", "Divider program"), periods from DIV's rising edge
# after a cycle of 11 followed by a four-cell cycle: P and E may change from W_OPEN on and
# must be settled by W_CLOSE.
W_OPEN = 3.0
W_CLOSE = 10.0
# the ring's absolute maximum, for the time step and stop time only (the figure is measured in
# the deck): this bench's ring deck, schematic, 5.651, 3.993, 7.640 and 5.294 GHz (signoff sim,
# 2026-12-20 23:22 UTC); a ring more than 3 % slower (F_MARGIN) leaves the last table entry
# uncounted, which the order check counts as an error
F_EST = {"tt": 5.65e9, "ss": 3.99e9, "ff": 7.64e9, "cold_low": 5.29e9}
STEPS = 15              # time steps a period in `ring` and `source`, which only count
F_MARGIN = 0.97         # the ring deck runs long enough for a ring this much slower than F_EST
N_TAIL = 3              # periods after the last cycle's closing edge
FINE = os.environ.get("DIVIDER_FINE") == "1"
STEPS_CH = 50 if FINE else 25
RELTOL = 1e-4 if FINE else 1e-3

SEQ_RING = [11, 11, 16, 32]
SEQ_MAIN = [11, 11, 15, 16, 15, 31, 32, 31]
# the first entry twice: `go` may fall either side of a DIVL edge, so the first counted cycle is
# the held first entry or its repeat: 11 is always counted, and then 15-16-15 and 31-32-31, in
# which 32 is counted after a 31 and followed by one (E 01 -> 11 -> 01)
SEQ_RET = [11]
N_RET = 2               # cycles of 11 over which the return slack is read, from `go` on: the
                        # chain has run 11 cycles by then, and the slack read from 0.5 ns, 2.5 ns
                        # and 2 or 4 cycles later is the same within 4 ps (tt)


def channel_table(n):
    """N_int - 3 to N_int + 4, each once after a short and a long neighbour; the first entry held."""
    order = [n - 3, n + 2, n - 2, n + 4, n - 1, n + 1, n, n + 3]
    return [order[0]] + order


# channel decks: N_int; a sine at the channel's frequency clocks the chain, at the ring's levels
CHANNELS = {"ch1875": 14, "ch2500": 20, "ch3500": 28}
F_CH = {"ch1875": 1.875e9, "ch2500": 2.5e9, "ch3500": 3.5e9}
# ckp's common mode and single-ended swing (V) as the ring deck measures them, for the channels
# group, which runs no ring deck; the main group takes them from its own ring deck (this bench's
# ring deck, schematic, signoff sim on 2026-12-21, tt and ff at commit 9897a5f from 14:24 UTC, ss
# and cold_low at commit e4c3fdd from 14:50 UTC)
RING_LEVELS = {"tt": (2.2166, 0.4040), "ff": (2.3283, 0.3849), "ss": (2.1324, 0.4261),
               "cold_low": (2.0021, 0.3768)}
TABLES = {"ring": SEQ_RING, "source": SEQ_MAIN, "ret": SEQ_RET}
TABLES.update({k: channel_table(n) for k, n in CHANNELS.items()})
PINS = ["p0", "p1", "p2", "p3", "p4", "e0", "e1"]
SAVE = ["div", "divl", "d2q", "rstb"] + PINS + [
    "ckp", "ckn", "xdut.mo1", "xdut.mon1", "xdut.fo1", "xdut.fon1", "xdut.mo2", "xdut.mon2",
    "xdut.fo2", "xdut.fon2", "xdut.mo3", "xdut.mon3", "xdut.ck4", "xdut.mo4", "xdut.rt",
    "xdut.rtb"]


def modulus(p, e):
    n = 3 + e[0] + e[1]
    return 2 ** n + sum(p[i] << i for i in range(n))


def build_seq(folder, table):
    vvp = os.path.abspath(os.path.join(folder, "seq.vvp"))
    cmd = ["iverilog", "-g2012", "-s", "seq", "-o", vvp, "-Pseq.LEN=%d" % len(table)]
    cmd += ["-Pseq.M%d=%d" % (i, m) for i, m in enumerate(table)] + [SEQ]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.SimError("iverilog failed:\n%s%s" % (r.stdout, r.stderr))
    return vvp


def common(c, name, vvp, t_go, ramp, t_rst):
    """Supplies, bias, the divider with its loads, div2 and the sequencer."""
    vdd, vddl = c.vdd, c.vddl
    lines = ["* divider bench: %s at %s" % (name, c.name), c.includes(stdcells=True).rstrip(),
             ".include %s" % os.path.join(spice.ROOT, "top", "divider.sp"),
             ".options method=trap",
             ".options reltol=%g" % (RELTOL if name in CHANNELS else 1e-3),
             ".option warn=1 maxwarns=1000"]
    for n, v in (("Vdd vdd", vdd), ("Vddd vddd", vdd), ("Vddl vddl", vddl)):
        lines.append("%s 0 %s" % (n, "pwl(0 0 %g %g)" % (T_RAMP, v) if ramp else "%g" % v))
    lines.append("* Vddd feeds only the divider: the CML cells, the DIV latch and the converters")
    lines += ["Ren vdd en 1k",
              "Xptat en ib_vco ib_cp ib_div ib_buf vdd 0 ptat",
              "XQcp ib_cp ib_cp ecp 0 npn13G2 Nx=1",
              "XRcp ecp 0 0 rppd w=1u l=7.5u",
              "XQbf ib_buf ib_buf ebf 0 npn13G2 Nx=1",
              "XRbf ebf 0 0 rppd w=1u l=15.2u",
              "* the pump's and the buffer's bias inputs: npn diodes as in their blocks",
              ] + ([] if ringed(name) else [
              "XQvb ib_vco ib_vco evb 0 npn13G2 Nx=1",
              "XRvb evb 0 0 rppd w=1u l=7.5u",
              "* without the ring: its bias input, the npn diode of vco.sp"]) + [
              "Cobp ckp 0 15f", "Cobn ckn 0 15f",
              "* 15 fF each side: estimate of obuf's input pair and its wire",
              "Xdut ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vddd vddl 0 divider",
              "Cpfd div 0 10f",
              "* DIV's load: 10 fF of wire and the PFD's div input, its two inverters as in pfd.sp",
              "* with 40 fF for the DN flip-flop's four clock gates and their wire (estimate)",
              "XPN1 pdivb div 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
              "XPP1 pdivb div vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XPN2 pdivi pdivb 0 0 sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u",
              "XPP2 pdivi pdivb vdd vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u",
              "Cpdivi pdivi 0 40f"]
    lines.append("Vrst rsts 0 pwl(0 0 %g 0 %g %g)" % (t_rst, t_rst + 60e-12, vddl))
    lines += ["Rrst rsts rstg %g" % R_SOURCE, "Xbrst rstb rstg vddl 0 sg13g2_buf_1",
              "Xd2 divl rstb d2q vddl 0 div2", "Cd2q d2q 0 3f",
              "* 3 fF: the band counter's input, estimate",
              "Cmck divl 0 4f", "* 4 fF: the MASH's clock input and wire, estimate"]
    lines.append("Vgo gos 0 pwl(0 0 %g 0 %g %g)" % (t_go, t_go + 50e-12, vddl))
    lines.append("Aseq_adc [divl gos] [sclk sgo] seq_adc")
    lines.append(".model seq_adc adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p"
                 % (vddl / 2, vddl / 2))
    dig = ["s_%s" % p for p in PINS]
    lines.append("Aseq [sclk sgo] [%s] seq_cosim" % " ".join(dig))
    lines.append('.model seq_cosim d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
                 % (spice.deck_path(vvp), COSIM_DELAY))
    ana = ["a_%s" % p for p in PINS]
    lines.append("Aseq_dac [%s] [%s] seq_dac" % (" ".join(dig), " ".join(ana)))
    lines.append(".model seq_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
                 % (vddl, vddl / 2, DAC_EDGE, DAC_EDGE))
    for p, a in zip(PINS, ana):
        lines.append("R%s %s %s_g %g" % (p, a, p, R_SOURCE))
        lines.append("Xb%s %s %s_g vddl 0 sg13g2_buf_1" % (p, p, p))
    return lines


def ringed(name):
    return name == "ring"


def ring_lines(c, ramp):
    """The ring at its absolute maximum: band 0, VCTRL at vdd through the filter's R1."""
    vdd = c.vdd
    lines = ["Vddv vddv 0 %s" % ("pwl(0 0 %g %g)" % (T_RAMP, vdd) if ramp else "%g" % vdd),
             "Vvc vcs 0 %s" % ("pwl(0 0 %g %g)" % (T_RAMP, vdd) if ramp else "%g" % vdd),
             "Rvc vcs vctrl 10k"]
    lines += ["Rb%d bb%d 0 1k" % (b, b) for b in range(5)]
    lines += ["* band 0: the bits through 1 kOhm (ls's output)",
              "XVCO vctrl bb0 bb1 bb2 bb3 bb4 ib_vco ckp ckn vddv 0 vco",
              "VK kk 0 pwl(0 0 %g 0 %g 1)" % (T_RAMP + 0.2e-9, T_RAMP + 0.22e-9),
              "CKK kk ckp 2f",
              "* the kick: 2 fC into ckp starts the ring from its balanced point"]
    return lines


def sine_lines(f, lev, t_clk):
    cm, sw = lev
    return ["Vcp cps 0 sin(%g %g %g %g)" % (cm, sw / 2, f, t_clk),
            "Vcn cns 0 sin(%g %g %g %g 0 180)" % (cm, sw / 2, f, t_clk),
            "Rcp cps ckp 50", "Rcn cns ckn 50",
            "* a differential sine through 50 Ohm (the ring's followers), the ring's levels"]


def control(name, step, tstop, ramp, t_meas):
    lines = [".tran %.4g %.6g 0 %.4g%s" % (step, tstop, step, " uic" if ramp else ""),
             ".control",
             "save %s i(Vddd)" % " ".join("v(%s)" % s for s in SAVE),
             "run",
             "meas tran i_vddd avg i(Vddd) from=%g to=%g" % (t_meas, tstop),
             "print i_vddd",
             "wrdata %s.txt %s" % (name, " ".join("v(%s)" % s for s in SAVE)),
             ".endc", ".end"]
    return lines


def n_after_go(table):
    """Oscillator periods from `go` to the edge that closes the table's last cycle: the held first
    entry's cycle under way at `go`, the held entry once more (if `go` falls inside DIV's pulse,
    the first DIVL edge after it is that pulse's), the table, and a short tail."""
    return 2 * table[0] + sum(table[1:]) + N_TAIL


def deck(c, name, vvp, ramp, lev=None, f_src=None):
    t_go = T_GO_RAMP if ramp else T_GO_OP
    # a corner not in the table (the crossings) takes the fastest ring's step and the slowest's
    # run length
    fe_step = F_EST.get(c.name, max(F_EST.values()))
    fe_stop = F_EST.get(c.name, min(F_EST.values()))
    t_clk = 0.0 if not ramp else t_go - 2e-9     # a source's sine starts here
    table = TABLES[name]
    if name == "ring":
        step = 1.0 / (fe_step * STEPS)
        tstop = t_go + n_after_go(table) / (F_MARGIN * fe_stop)
        t_rst = t_go + 3 * table[0] / fe_step
        body = ring_lines(c, ramp)
    elif name == "source":
        step = 1.0 / (f_src * STEPS)
        tstop = t_go + n_after_go(table) / f_src
        t_rst = t_go + 3 * table[0] / f_src
        body = sine_lines(f_src, lev, t_clk)
    elif name in CHANNELS:
        f = F_CH[name]
        # 10 ps at most: at 16 ps the DIVL converter's follower sink (its npn13G2 self-heating
        # node) went to NaN (ch1875, tt), as the bias's did at 21 ps with the ring in the deck
        step = min(1.0 / (f * STEPS_CH), 5e-12 if FINE else 10e-12)
        # half a step past the table's end: ending on a whole number of steps, ch1875 at ss
        # stopped at its last point with "timestep too small"
        tstop = t_go + n_after_go(table) / f + step / 2
        t_rst = t_go + 3 * table[0] / f
        body = sine_lines(f, lev, t_clk)
    else:
        # the slack's N_RET cycles, and the cycle under way at `go` before them: three DIV edges
        # after `go` at least, for the count check
        n = int(np.ceil((t_go - t_clk) * F_RET)) + (N_RET + 1) * table[0] + N_TAIL
        body, tstop = sine_lines(F_RET, lev, t_clk), t_clk + n / F_RET
        # 8 ps at most: at 12 to 16 ps the converters' PMOS tail sink (xdut.xqg, its npn13G2
        # self-heating node) went to NaN (tt, scratch runs)
        step = 8e-12
        t_rst = t_go + 3 * table[0] / F_RET
    lines = common(c, name, vvp, t_go, ramp, t_rst) + body
    lines += control(name, step, tstop, ramp, t_go + 2e-9)
    return "\n".join(lines) + "\n", table, t_go


# nodes that a source or a bridge sets in every deck, and the clock's: no .ic on them
NO_IC = {"vdd", "vddd", "vddl", "gos", "rsts", "cps", "cns", "ckp", "ckn"}


def start_state(c, lev):
    """The start-up deck: the supplies ramp from 0 in 1 ns and ptat starts, with the clock held
    (ckp a little low) and the sequencer on its first entry, for T_START at coarse steps. Its last state
    is every other deck's initial condition (.ic: the operating point holds those nodes, and the
    transient releases them), so no deck repeats the 27 ns start. A DC operating point from
    nothing fails (Newton drives an npn13G2's self-heating node to NaN at tt)."""
    folder = os.path.join(c.dir, "start")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    vvp = build_seq(folder, SEQ_MAIN[:1])
    cm, sw = lev
    lines = common(c, "start", vvp, 1.0, True, 1.0)
    # the clock held a quarter swing apart: every deck's clock starts from its balanced point (the
    # ring's, a sine's offset), and a whole swing stepped the latches' tails at the release past
    # 1.6 V of Vce in cell 1 at ff; held balanced, the start-up went to NaN in a follower at ff
    lines += ["Vcp cps 0 %g" % (cm - sw / 8), "Vcn cns 0 %g" % (cm + sw / 8),
              "Rcp cps ckp 50", "Rcn cns ckn 50",
              ".tran %g %g 0 %g uic" % (START_STEP, T_START, START_STEP),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              "wrdata start.txt all", ".endc", ".end"]
    log, wall = spice.run("\n".join(lines) + "\n", "start", folder)
    path = os.path.join(folder, "start.txt")
    names = open(path).readline().split()
    row = np.loadtxt(path, skiprows=1, ndmin=2)[-1]
    keep = [(n, x) for n, x in zip(names, row)
            if n != "time" and "#" not in n and not n.startswith("i(") and n not in NO_IC
            and not n.startswith("a_")]
    if len(keep) < 100 or not np.all(np.isfinite([x for _, x in keep])):
        raise spice.SimError("start: %d nodes saved, or a node not finite" % len(keep))
    ic = [".ic " + " ".join("v(%s)=%.9g" % kv for kv in keep[k:k + 8])
          for k in range(0, len(keep), 8)]
    return ic, wall


def run_deck(c, name, lev=None, f_src=None, ic=()):
    folder = os.path.join(c.dir, name)
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    vvp = build_seq(folder, TABLES[name])
    text, table, t_go = deck(c, name, vvp, START_RAMP, lev, f_src)
    if ringed(name):
        # the ring's own bias input takes the diode's place: its nodes are left to the operating point
        ic = [" ".join(w for w in line.split() if not w.startswith(("v(ib_vco)", "v(evb)", "v(xqvb.", "v(xrvb.")))
              for line in ic]
        ic = [line for line in ic if line != ".ic"]
    if not START_RAMP:
        text = text.replace(".options method=trap\n", ".options method=trap\n* the start-up deck's last state\n%s\n" % "\n".join(ic), 1)
    log, wall = spice.run(text, name, folder)
    return dict(log=log, wall=wall, table=table, t_go=t_go, ramp=START_RAMP, folder=folder)


def load(c, r, name):
    t, y = spice.load_wrdata(os.path.join(r["folder"], name + ".txt"))
    return t, {s: y[:, i] for i, s in enumerate(SAVE)}


def ring_edges(t, v):
    return spice.crossings(t, v["ckp"] - v["ckn"], 0.0, True)


def counts(c, name, t, v, t_go):
    """Count check, DIV's delay from the clock edge, widths. Each DIV edge is assigned the clock
    edge nearest to it less the median delay (so a DIV edge a few ps from a clock edge counts the
    same every cycle); a cycle's count is the number of clock edges between its two assigned
    edges. A cycle whose clock period changes by more than 2 % inside it or in the 2 ns before it
    (DIV's delay, up to 1.2 ns at ss; the clock's start) is not counted."""
    rise = spice.crossings(t, v["div"], c.vdd / 2, True)
    fall = spice.crossings(t, v["div"], c.vdd / 2, False)
    rise = rise[rise > t_go]
    if len(rise) < SKIP + 3:
        # the chain gave (almost) no DIV edge: every commanded cycle is a wrong count
        n = len(TABLES[name]) + 1
        print("# %s: only %d DIV edges after go; %d commanded cycles counted wrong"
              % (name, len(rise), n))
        return dict(errors=n, checked=n, spread=None, delay=None, width=None, seen=[], step=None)
    ck = ring_edges(t, v)

    def local(x):
        j = np.searchsorted(ck, x)
        j = min(max(j, 2), len(ck) - 1)
        return ck[j - 1], ck[j - 1] - ck[j - 2]

    frac, pers = [], []
    for x in rise:
        e, per = local(x)
        frac.append((x - e) / per)
        pers.append(per)
    frac, pers = np.array(frac), np.array(pers)
    idx = []
    for x, per in zip(rise, pers):
        # the median delay among the edges at this clock period
        same = np.abs(pers / per - 1) < 0.02
        ang = np.angle(np.mean(np.exp(2j * np.pi * frac[same])))
        d_med = (ang / (2 * np.pi)) % 1.0
        idx.append(int(np.argmin(np.abs(ck - (x - d_med * per)))))
    # DIV's delay from the clock edge that the DIV latch took (the last clock edge before rt
    # rises): the divider's own delay, free of the ring's period wobble over the delay
    rt = spice.crossings(t, v["xdut.rt"] - v["xdut.rtb"], 0.0, True)
    delay, steps = [], []

    def step_at(x):
        k = min(max(int(np.searchsorted(t, x)), 1), len(t) - 1)
        return t[k] - t[k - 1]

    for x in rise:
        r = rt[(rt < x) & (rt > x - 4e-9)]
        e = ck[ck < r[-1]] if len(r) else []
        if not len(e):
            delay.append(np.nan)
            steps.append(np.nan)
            continue
        delay.append(x - e[-1])
        steps.append(max(step_at(x), step_at(e[-1])))
    errors, checked, widths, seen, spread_d, used = 0, 0, [], [], [], set()
    for i in range(SKIP, len(rise) - 1):
        z, a, b = rise[i - 1], rise[i], rise[i + 1]
        # cycle (a, b] counts what P and E held at DIV's edge a: the MASH writes them on divl's
        # rising edge, the end of DIV's pulse z, before the cells take them around edge a
        k = np.searchsorted(t, a)
        bits = [1 if v[p][k] > c.vddl / 2 else 0 for p in PINS]
        want = modulus(bits[:5], bits[5:])
        pa, pb = local(a)[1], local(b)[1]
        p0 = local(a - 2e-9)[1]        # DIV's edge a comes about 1 ns after its clock edge
        if abs(pb / pa - 1) > 0.02 or abs(p0 / pa - 1) > 0.02:
            continue
        got = idx[i + 1] - idx[i]
        checked += 1
        seen.append(want)
        used |= {i, i + 1}
        if got != want:
            errors += 1
            print("# %s: cycle at %.3f ns counted %d, commanded %d" % (name, a * 1e9, got, want))
        nxt = fall[fall > a]
        if len(nxt):
            widths.append((nxt[0] - a) / pa)
    if not checked:
        raise spice.SimError("%s: no cycle counted" % name)
    # in periods of the deck's median clock period: the local period would add the ring's own
    # period wobble (0.2 % near 3.5 GHz at tt) to the divider's delay
    per_med = float(np.median(np.diff(ck[ck > t_go])))
    spread_d = [delay[i] / per_med for i in sorted(used)]
    if np.any(np.isnan(spread_d)):
        raise spice.SimError("%s: a DIV edge without its DIV latch edge" % name)
    with open(os.path.join(c.dir, name, "delays.txt"), "w") as f:
        f.write("# DIV edge (ns), delay from the clock edge (ps), local period (ps)\n")
        for i in sorted(used):
            f.write("%.4f %.3f %.3f\n" % (rise[i] * 1e9, delay[i] * 1e12, local(rise[i])[1] * 1e12))
    return dict(errors=errors, checked=checked, spread=float(np.ptp(spread_d)),
                delay=float(np.median(spread_d)), width=min(widths), seen=seen,
                step=float(max(steps[i] for i in used)))


def order_check(name, r, table):
    """The ring and source decks must see every entry of their table in order: a modulus whose
    cycles gave two divl edges steps the sequencer twice and would escape the count check. The
    first counted cycles must be the held first entry (once or twice); the rest must be the
    table's entries after its leading run of that entry, in order (the last may repeat)."""
    first = table[0]
    want = table[next(i for i, m in enumerate(table) if m != first):]
    seen = list(r["seen"])
    bad = 0 if seen and seen[0] == first else 1
    while seen and seen[0] == first:
        seen.pop(0)
    bad += sum(1 for j, m in enumerate(want) if j >= len(seen) or seen[j] != m)
    bad += sum(1 for m in seen[len(want):] if m != want[-1])
    if bad:
        print("# %s: commanded moduli %s, the table asked for %s: %d entries out of order"
              % (name, r["seen"], table, bad))
        r["errors"] += bad


def div2_check(c, name, t, v, t_go):
    err = 0
    rel = spice.crossings(t, v["rstb"], c.vddl / 2, True)
    lr = spice.crossings(t, v["divl"], c.vddl / 2, True)
    if not len(rel):
        raise spice.SimError("%s: rstb never released" % name)
    held = (t > t_go) & (t < rel[0])
    if np.any(v["d2q"][held] > c.vddl / 2):
        err += 1
        print("# %s: div2 q high while rstb low" % name)
    after = lr[lr > rel[0] + 0.2e-9]
    if len(after) < 3:
        raise spice.SimError("%s: only %d divl edges after div2's release" % (name, len(after)))
    for a, b in zip(after[:-1], after[1:]):
        qa = np.interp(a - 0.05e-9, t, v["d2q"]) > c.vddl / 2
        qb = np.interp(b - 0.05e-9, t, v["d2q"]) > c.vddl / 2
        if qa == qb:
            err += 1
            print("# %s: div2 q did not toggle at %.3f ns" % (name, a * 1e9))
    return err, len(after) - 1


def closes(t, clk_diff, gate, rising_close=False):
    """Closing edges of a latch that is open while clk_diff > 0 (closes on its falling zero
    crossing) and whose sampling counts only while gate > 0 at that edge."""
    e = spice.crossings(t, clk_diff, 0.0, rising_close)
    return np.array([x for x in e if np.interp(x - 5e-12, t, gate) > 0])


def window(c, t, v, t_go):
    """DR22 in the 1.875 GHz channel deck: for each 11-cycle (DIV edges a, b) followed by a four-cell
    cycle, the last sample that decides the 11-cycle and the first sample that decides the next,
    in periods from DIV's edge a. Samples are the latches' closing edges: cell 1's L4 (ck falls
    while mo1 is high), cell 2's (fo1 falls while mo2 is high), cell 3's (fo2 falls while mo3 is
    high) and cell 4's enable and program latches (ck4 falls while cell 4's mo is high; a frozen
    cell holds mo high and samples E at each such edge). The MASH writes on DIVL's rising edge
    after a: every sample before that edge decides the 11-cycle, every one after it the next."""
    vm = c.vddl / 2
    ck = v["ckp"] - v["ckn"]
    c1 = closes(t, ck, v["xdut.mo1"] - v["xdut.mon1"])
    c2 = closes(t, v["xdut.fo1"] - v["xdut.fon1"], v["xdut.mo2"] - v["xdut.mon2"])
    c3 = closes(t, v["xdut.fo2"] - v["xdut.fon2"], v["xdut.mo3"] - v["xdut.mon3"])
    c4 = closes(t, v["xdut.ck4"] - vm, v["xdut.mo4"] - vm)
    allc = np.sort(np.concatenate([c1, c2, c3, c4]))
    rise = spice.crossings(t, v["div"], c.vdd / 2, True)
    rise = rise[rise > t_go]
    dl = spice.crossings(t, v["divl"], vm, True)
    cke = ring_edges(t, v)
    per0 = float(np.median(np.diff(cke[cke > t_go])))
    res = []
    for a, b, n in zip(rise[:-2], rise[1:-1], rise[2:]):
        sel = cke[(cke > a) & (cke <= n)]
        if len(sel) < 3:
            continue
        per = (sel[-1] - sel[0]) / (len(sel) - 1)
        if abs(per / per0 - 1) > 0.01 or len(cke[(cke > a) & (cke <= b)]) != 11 \
                or len(cke[(cke > b) & (cke <= n)]) != 16:
            continue
        up = dl[(dl > a) & (dl < b)]
        if len(up) != 1:
            raise spice.SimError("window: %d DIVL edges in the 11-cycle at %.3f ns" % (len(up), a * 1e9))
        last = allc[(allc > a - 10 * per) & (allc < up[0])]
        first = allc[(allc > up[0]) & (allc < n)]
        if not len(last) or not len(first):
            raise spice.SimError("window: no sample found around %.3f ns" % (a * 1e9))
        chg = []
        for p in PINS:
            for rising in (True, False):
                x = spice.crossings(t, v[p], vm, rising)
                chg += [y for y in x if a < y < b]
        res.append(dict(open=(last[-1] - a) / per, close=(first[0] - a) / per,
                        divl=(up[0] - a) / per,
                        chg_first=(min(chg) - a) / per if chg else np.nan,
                        chg_last=(max(chg) - a) / per if chg else np.nan))
    if not res:
        raise spice.SimError("window: no 11 -> 16 step found in the 1.875 GHz channel deck")
    return res


def return_slack(c, t, v, t_lo, t_hi, per):
    """Cell 1's modulus return (DR8): mi1 (= cell 2's mon, active low) changes after fo1 falls
    and must be settled before the rising ck edge at which cell 1's L3 closes with fo1 high. The
    slack is that edge's time less the time mi1 reaches 90 % of its step, the least over all
    steps in (t_lo, t_hi)."""
    ck = v["ckp"] - v["ckn"]
    mi = v["xdut.mon2"]
    fo = v["xdut.fo1"] - v["xdut.fon1"]
    m = (t > t_lo) & (t < t_hi)
    ck_r = spice.crossings(t, ck, 0.0, True)
    hi, lo = np.percentile(mi[m], 99), np.percentile(mi[m], 1)
    mid = (hi + lo) / 2
    slacks = []
    for rising in (True, False):
        for tm in spice.crossings(t, mi, mid, rising):
            if not t_lo < tm < t_hi:
                continue
            target = hi - 0.1 * (hi - lo) if rising else lo + 0.1 * (hi - lo)
            k = np.searchsorted(t, tm)
            seg = mi[k:]
            idx = np.where(seg >= target)[0] if rising else np.where(seg <= target)[0]
            if not len(idx):
                continue
            ts = t[k + idx[0]]
            for e in ck_r[ck_r > tm]:
                if np.interp(e - per / 4, t, fo) > 0:
                    slacks.append(e - ts)
                    break
    if not slacks:
        raise spice.SimError("window: no modulus-return step found at 4.4 GHz")
    return min(slacks) * 1e12


def soa(log):
    """ngspice's safe-operating-area warnings in a deck's log, and the devices they name."""
    lines = [l for l in log.splitlines() if "has exceeded" in l]
    return len(lines), sorted({l.split()[1] for l in lines})


def report(c, runs, res, d2):
    n_soa = 0
    for name, r in res.items():
        n, devs = soa(runs[name]["log"])
        n_soa += n
        print("# %s: %d cycles, %d wrong, moduli %s, DIV delay %s periods (spread %s), "
              "narrowest DIV %s periods, largest step at the edges %s ps, %.1f s, %s start; "
              "%d SOA warnings%s" % (
                  name, r["checked"], r["errors"], r["seen"], r["delay"], r["spread"], r["width"],
                  None if r["step"] is None else round(r["step"] * 1e12, 2), runs[name]["wall"],
                  "ramp" if runs[name]["ramp"] else "start-up state", n,
                  (" (%s)" % " ".join(devs)) if devs else ""))
    print("# SOA warnings over the decks: %d" % n_soa)
    spice.emit("count_errors", sum(r["errors"] for r in res.values()), "%d")
    spice.emit("cycles_checked", sum(r["checked"] for r in res.values()), "%d")
    chans = [k for k in CHANNELS if k in res]
    sp = [res[k]["spread"] for k in chans]
    st = [res[k]["step"] for k in chans]
    wd = [r["width"] for k, r in res.items() if k != "ret"]
    if any(x is None for x in sp + st + wd):
        raise spice.SimError("a deck without DIV edges: no delay spread or width figure")
    for k in chans:
        tt_, vv = load(c, runs[k], k)
        e = ring_edges(tt_, vv)
        e = e[e > runs[k]["t_go"]]
        spice.emit("f_%s_ghz" % k, (len(e) - 1) / (e[-1] - e[0]) / 1e9, "%.4f")
    spice.emit("div_delay_spread_periods", max(sp), "%.4f")
    spice.emit("div_edge_step_ps", max(st) * 1e12, "%.2f")
    spice.emit("div_width_periods", min(wd), "%.2f")
    spice.emit("div2_errors", sum(e for e, _ in d2), "%d")
    spice.emit("div2_toggles_checked", sum(n for _, n in d2), "%d")


def check(c, runs):
    res, d2 = {}, []
    for name, r in runs.items():
        t, v = load(c, r, name)
        res[name] = counts(c, name, t, v, r["t_go"])
        if name != "ret":
            order_check(name, res[name], TABLES[name])
        if name not in ("ret", "ring"):
            d2.append(div2_check(c, name, t, v, r["t_go"]))
    return res, d2


def main_decks(c, ic, ex):
    """The ring at its absolute maximum, the source 5 % above it, the return slack and the
    3.5 GHz channel."""
    # the ret deck needs the ring's levels before the ring deck has run, so it takes the levels of
    # the ring's specification (vdd - 1.05 V, 0.3 V)
    lev0 = (c.vdd - 1.05, 0.30)
    fr = ex.submit(run_deck, c, "ring", ic=ic)
    fx = ex.submit(run_deck, c, "ret", lev0, ic=ic)
    rr = fr.result()
    t, v = load(c, rr, "ring")
    m = t > rr["t_go"]
    ck = ring_edges(t[m], {"ckp": v["ckp"][m], "ckn": v["ckn"][m]})
    if len(ck) < 20:
        raise spice.SimError("ring: the ring did not run (%d edges)" % len(ck))
    f_ring = (len(ck) - 1) / (ck[-1] - ck[0])
    lev = (float(np.mean(v["ckp"][m])),
           float(np.percentile(v["ckp"][m], 99) - np.percentile(v["ckp"][m], 1)))
    f_src = 1.05 * f_ring
    fs = ex.submit(run_deck, c, "source", lev, f_src, ic=ic)
    fc = ex.submit(run_deck, c, "ch3500", lev, ic=ic)
    runs = {"ring": rr, "ret": fx.result(), "source": fs.result(), "ch3500": fc.result()}
    spice.emit("f_ring_ghz", f_ring / 1e9, "%.4f")
    spice.emit("f_source_ghz", f_src / 1e9, "%.4f")
    print("# ring: ckp common mode %.3f V, single-ended swing %.3f V; started from %s"
          % (lev[0], lev[1], "a ramp" if rr["ramp"] else "the start-up deck's state"))
    res, d2 = check(c, runs)
    tx, vx = load(c, runs["ret"], "ret")
    slack = return_slack(c, tx, vx, runs["ret"]["t_go"],
                         runs["ret"]["t_go"] + N_RET * SEQ_RET[0] / F_RET, 1 / F_RET)
    report(c, runs, res, d2)
    spice.emit("return_slack_ps", slack, "%.1f")
    spice.emit("power_mw", -spice.figures(rr["log"])["i_vddd"] * c.vdd * 1e3, "%.2f")


def channel_decks(c, ic, ex):
    """The 1.875 and 2.5 GHz channels, and the program window in the first."""
    lev = RING_LEVELS.get(c.name, (c.vdd - 1.05, 0.30))
    print("# clock: ckp common mode %.3f V, single-ended swing %.3f V%s"
          % (lev[0], lev[1], "" if c.name in RING_LEVELS else " (the ring's specification)"))
    f = {k: ex.submit(run_deck, c, k, lev, ic=ic) for k in ("ch1875", "ch2500")}
    runs = {k: x.result() for k, x in f.items()}
    res, d2 = check(c, runs)
    tw, vw = load(c, runs["ch1875"], "ch1875")
    win = window(c, tw, vw, runs["ch1875"]["t_go"])
    for w in win:
        print("# window: last sample %+.2f, DIVL %+.2f, first sample %+.2f periods from DIV; the "
              "bench's P/E changed %+.2f .. %+.2f" % (w["open"], w["divl"], w["close"],
                                                      w["chg_first"], w["chg_last"]))
    report(c, runs, res, d2)
    spice.emit("window_open_periods", max(w["open"] for w in win), "%.2f")
    spice.emit("window_close_periods", min(w["close"] for w in win), "%.2f")
    spice.emit("window_open_margin_periods", W_OPEN - max(w["open"] for w in win), "%.2f")
    spice.emit("window_close_margin_periods", min(w["close"] for w in win) - W_CLOSE, "%.2f")


def main():
    c = spice.Corner()
    group = sys.argv[1] if len(sys.argv) > 1 else "main"
    if group not in ("main", "channels"):
        raise spice.SimError("unknown deck group %s (main or channels)" % group)
    lev0 = (c.vdd - 1.05, 0.30)
    ic, w_start = start_state(c, lev0) if not START_RAMP else ([], 0.0)
    with cf.ThreadPoolExecutor(max_workers=int(os.environ.get("VARSYN_JOBS", "2"))) as ex:
        (main_decks if group == "main" else channel_decks)(c, ic, ex)


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        spice.cost()
        sys.exit(1)
