"""The routed logic's power at the typical corner: the flow's final netlist simulated in Icarus
(gates, zero delay) through a cold start to lock on one channel, the locked window's switching
activity read by OpenSTA with the flow's parasitics, and `report_power` at the typical Liberty.

    python3 benches/lib/logic_power.py FOLDER [N_INT FRAC]

runs it alone (run B's channel by default) and prints the figures."""
import os
import re
import subprocess
import sys

import spice

ROOT = spice.ROOT
RESULTS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "varsyn_ctrl", "base")
F_REF = 125e6
LOCKED_PERIODS = 2000
GUARD_PERIODS = 8000     # the cold start reaches lock after about 4,500 reference periods
HANG_S = 600
FLOP_DELAY_NS = 0.05     # clock-to-output of the simulated flip-flops

TESTBENCH = """`timescale 1ps / 1fs

module power_tb;

  localparam real T_REF = {t_ref_ps};
  localparam real T_OSC = {t_osc_ps};

  reg         ref_clk = 1'b0, rst_n = 1'b0, divl = 1'b1, div2 = 1'b0, reg_we = 1'b0;
  reg  [3:0]  reg_addr = 4'd0;
  reg  [31:0] reg_wdata = 32'd0;
  wire [31:0] reg_rdata;
  wire        on, en, hold, cnten, gate, locked;
  wire [4:0]  band, p;
  wire [3:0]  code;
  wire [1:0]  e;

  varsyn_ctrl dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .divl(divl), .div2(div2),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .on(on), .en(en), .hold(hold), .cnten(cnten), .gate(gate), .band(band), .code(code),
      .p(p), .e(e), .locked(locked));

  always #(T_REF / 2) ref_clk = ~ref_clk;

  // divider on the channel: each cycle counts what P and E held at its DIV edge, and DIVL is
  // low for the first four oscillator periods; DIV/2 runs only while cnten is high
  integer modulus;
  initial begin
    wait (^{{e, p}} !== 1'bx);
    forever begin
      case (e)
        2'b00:   modulus = 8 + p[2:0];
        2'b01:   modulus = 16 + p[3:0];
        2'b11:   modulus = 32 + p;
        default: modulus = -1;
      endcase
      if (modulus < 11 || modulus > 32) begin
        $display("bad_modulus = %0d", modulus);
        $finish;
      end
      divl = 1'b0;
      #(4 * T_OSC);
      divl = 1'b1;
      if (cnten) div2 = ~div2;
      #((modulus - 4) * T_OSC);
    end
  end
  always @(negedge cnten) div2 = 1'b0;

  // cold start on the word, then the locked window dumped
  integer losses = 0;
  real t_lock;
  initial begin
    #20000 rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);
    reg_addr  = 4'd0;
    reg_wdata = ({n_int} << 20) | {frac};
    reg_we    = 1'b1;
    @(negedge ref_clk) reg_we = 1'b0;
    fork : wait_lock
      wait (locked === 1'b1) disable wait_lock;
      begin
        repeat ({guard}) @(posedge ref_clk);
        $display("locked_at_us = -1");
        $finish;
      end
    join
    t_lock = $realtime;
    @(posedge ref_clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    fork : window
      repeat ({periods}) @(posedge ref_clk);
      forever @(negedge locked) losses = losses + 1;
    join_any
    disable window;
    $dumpflush;
    $display("locked_at_us = %.3f", t_lock / 1e6);
    $display("band = %0d", band);
    $display("window_ns = %.3f", ($realtime - t_lock) / 1e3);
    $display("losses = %0d", losses);
    $finish;
  end

endmodule
"""

POWER_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design varsyn_ctrl
read_spef {spef}
create_clock -name ref -period {t_ref_ns} [get_ports ref_clk]
create_clock -name divl -period {t_ref_ns} [get_ports divl]
read_vcd -scope power_tb/dut activity.vcd
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
"""


class PowerError(spice.SimError):
    pass


def cell_models(path):
    """The kit's cell models for Icarus: timing blocks dropped (Icarus can't read their edge
    paths), the timing checks' delayed copies tied to the pins, and a small clock-to-output
    delay on every storage cell, so that a clock tree in zero delay doesn't race its data."""
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                       "verilog")
    parts = []
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        src = os.path.join(lib, name)
        if not os.path.exists(src):
            raise PowerError("the kit's cell models are missing: %s" % src)
        parts.append(open(src).read())
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", parts[0], flags=re.S)
    text = text.replace("delayed_", "")
    modules = re.split(r"(?=^module )", text, flags=re.M)
    for i, body in enumerate(modules):
        if re.search(r"\bihp_(dff|latch)", body):
            modules[i] = re.sub(r"^(\s*)(buf|not)\s*\((Q|Q_N)\b", r"\1\2 #(%g) (\3" % FLOP_DELAY_NS,
                                body, flags=re.M)
    with open(path, "w") as f:
        f.write("".join(modules) + parts[1])


def run(cmd, log, folder):
    try:
        with open(log, "w") as f:
            rc = subprocess.run(cmd, cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                timeout=HANG_S).returncode
    except subprocess.TimeoutExpired:
        raise PowerError("%s killed after %d s, log %s" % (cmd[0], HANG_S, log))
    text = open(log, errors="replace").read()
    if rc != 0:
        raise PowerError("%s failed (exit %d), log %s:\n%s"
                         % (cmd[0], rc, log, "\n".join(text.splitlines()[-20:])))
    return text


def value(text, name, log):
    m = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.M)
    if len(m) != 1:
        raise PowerError("%d `%s` lines in %s, one expected" % (len(m), name, log))
    return float(m[0])


def measure(folder, n_int, frac):
    """Simulate and report; returns the power (mW) and where it comes from."""
    os.makedirs(folder, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PowerError("FLOW_HOME unset: the kit's flow is not installed")
    files = dict(netlist=os.path.join(RESULTS, "6_final.v"), spef=os.path.join(RESULTS, "6_final.spef"),
                 lib=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib",
                                  "sg13g2_stdcell_typ_1p20V_25C.lib"))
    for name, path in files.items():
        if not os.path.exists(path):
            raise PowerError("the logic's %s is missing (%s): run `make flow` first" % (name, path))

    # gate-level run
    models = os.path.join(folder, "cells.v")
    cell_models(models)
    tb = os.path.join(folder, "power_tb.v")
    with open(tb, "w") as f:
        f.write(TESTBENCH.format(t_ref_ps="%.6f" % (1e12 / F_REF),
                                 t_osc_ps="%.9f" % (1e12 / F_REF / (n_int + frac / 2.0 ** 20)),
                                 n_int=n_int, frac=frac, guard=GUARD_PERIODS, periods=LOCKED_PERIODS))
    run(["iverilog", "-g2012", "-s", "power_tb", "-o", "power_tb.vvp", tb, files["netlist"], models],
        os.path.join(folder, "power_build.log"), folder)
    log = os.path.join(folder, "power_sim.log")
    text = run(["vvp", "-n", "power_tb.vvp"], log, folder)
    if re.search(r"^bad_modulus", text, re.M):
        raise PowerError("the divider read an unknown or out-of-range modulus, log %s" % log)
    locked_at = value(text, "locked_at_us", log)
    if locked_at < 0:
        raise PowerError("the logic did not lock within %d reference periods, log %s"
                         % (GUARD_PERIODS, log))
    if value(text, "losses", log) != 0:
        raise PowerError("the logic lost lock in the dumped window, log %s" % log)
    window_ns = value(text, "window_ns", log)

    # activity and power at typical
    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as f:
        f.write(POWER_TCL.format(t_ref_ns="%.6f" % (1e9 / F_REF), **files))
    log = os.path.join(folder, "power.log")
    text = run(["sta", "-no_splash", "-exit", script], log, folder)
    if "== power" not in text:
        raise PowerError("no power report in %s" % log)
    annotation = text.split("== annotation", 1)[1].split("== power", 1)[0]
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", annotation, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", annotation, re.M)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise PowerError("unparsed activity annotation in %s" % log)
    if int(unannotated[0]) or not int(annotated[0]):
        raise PowerError("%s pins without activity from the run (%s with it), log %s"
                         % (unannotated[0], annotated[0], log))
    total = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text.split("== power", 1)[1], re.M)
    if len(total) != 1:
        raise PowerError("no single Total line in the power report %s" % log)
    internal, switching, leakage, power = (float(x) for x in total[0])
    return dict(power_mw=power * 1e3, internal_mw=internal * 1e3, switching_mw=switching * 1e3,
                leakage_mw=leakage * 1e3, locked_at_us=locked_at, window_ns=window_ns,
                annotated_pins=int(annotated[0]), log=log,
                source="the flow's routed netlist and parasitics (build/flow), OpenSTA report_power "
                       "at the typical Liberty (1.2 V, 25 C), activity from this bench's Icarus "
                       "gate-level run locked on %d + %d/2^20 (%.0f reference periods after lock; "
                       "zero-delay gates, so no glitch power)" % (n_int, frac, window_ns * 1e-9 * F_REF))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else None
    if not folder:
        sys.exit("usage: logic_power.py FOLDER [N_INT FRAC]")
    n_int, frac = (int(sys.argv[2]), int(sys.argv[3])) if len(sys.argv) > 3 else (27, 1015808)
    try:
        r = measure(os.path.abspath(folder), n_int, frac)
    except (PowerError, OSError) as err:
        print("logic power failed: %s" % err)
        sys.exit(1)
    print("# %s" % r["source"])
    print("# locked %.3f us after the start; internal %.4f, switching %.4f, leakage %.6f mW"
          % (r["locked_at_us"], r["internal_mw"], r["switching_mw"], r["leakage_mw"]))
    print("power_logic_mw = %.4f" % r["power_mw"])
