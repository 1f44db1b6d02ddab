"""lisca model bench

Run by the sign-off as the command bench `model`, once a corner, in
$SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST set:

    python3 model/bench.py

It fits the model's parameters from block benches on the transistors at the
corner, runs the model on the hold stimulus, a 1 kV zap on pad 1 and the
supply ramp, runs the transistors' hold test and pad-1 zap in its own decks,
and prints the figures. It exits non-zero when any step fails.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hold_measure  # noqa: E402

MODEL = ROOT / "model" / "lisca_model.sv"
FIT = ROOT / "model" / "fit.py"
BANK = ROOT / "cells" / "lisca_bank.spice"
CLAMP = ROOT / "cells" / "power_clamp.spice"
ENV = ROOT / "benches" / "env.spice"
HOLD_DECK = ROOT / "benches" / "hold.sp"
HOLD_STIMULUS = ROOT / "benches" / "hold_stimulus.spice"
RAMP_DECK = ROOT / "benches" / "ramp.sp"
ZAP_PAD = 1
HOLD_DT = 1e-9              # model step in the hold test, s (review W4)
ZAP_DT = 0.1e-9             # model step in the zap, s
ZAP_STOP = 1e-6
RAMP_DT = 5e-9


def fail(message):
    """stop the bench with a message; the sign-off voids the run"""
    sys.exit(f"model bench: {message}")


def run(command, folder, log):
    """run a command in folder, its output to log; seconds taken"""
    start = time.monotonic()
    with open(folder / log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-15:]
        fail(f"{' '.join(map(str, command))} failed in {folder}:\n" + "\n".join(tail))
    return time.monotonic() - start


def spice_number(text):
    """a SPICE number with its scale suffix"""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)


def hold_stimulus():
    """supply amplitude, edge, source resistance and stop time of the
    transistors' hold test, read from the shared include"""
    text = HOLD_STIMULUS.read_text()
    params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(
        line[len(".param"):] for line in text.splitlines() if line.startswith(".param"))))
    if not {"vpad", "tedge", "rsrc"} <= params.keys():
        fail(f"{HOLD_STIMULUS} lacks .param vpad, tedge or rsrc")
    if not re.search(r"^VSUP sup 0 PWL\(0 0 \{tedge\} \{vpad\}\)$", text, re.M) \
            or not re.search(r"^RSUP sup vdd9 \{rsrc\}$", text, re.M):
        fail(f"{HOLD_STIMULUS}: the supply is not the PWL edge this bench models")
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.M)
    if not tran:
        fail(f"{HOLD_STIMULUS} has no tran line")
    return (spice_number(params["vpad"]), spice_number(params["tedge"]),
            spice_number(params["rsrc"]), spice_number(tran.group(2)))


def ramp_stimulus(vdd):
    """the supply ramp of benches/ramp.sp at the corner's supply"""
    text = RAMP_DECK.read_text()
    if not re.search(r"^\.param tedge=\{vdd/3\.6\*20u\}$", text, re.M) \
            or not re.search(r"^\.param tstop=\{tedge\+10u\}$", text, re.M) \
            or not re.search(r"^RSUP vsup vdd9 1$", text, re.M):
        fail(f"{RAMP_DECK}: the ramp is not the one this bench models")
    tedge = vdd / 3.6 * 20e-6
    return vdd, tedge, 1.0, tedge + 10e-6


def tester():
    """HBM tester values from benches/env.spice"""
    text = ENV.read_text()
    body = re.search(r"^\.subckt hbm_tester OUT RET vzap=(\S+)\n(.*?)^\.ends", text, re.M | re.S)
    if not body:
        fail(f"{ENV} has no hbm_tester")
    values = {}
    for name, value in re.findall(r"^([CRL]HBM)\s+\S+\s+\S+\s+(\S+)", body.group(2), re.M):
        values[name] = spice_number(value)
    if set(values) != {"CHBM", "RHBM", "LHBM"}:
        fail(f"{ENV}: hbm_tester lacks CHBM, RHBM or LHBM")
    return spice_number(body.group(1)), values["CHBM"], values["RHBM"], values["LHBM"]


def write_stimulus(path, dt, tstop, tout, pwl, rsrc, zap):
    """the model's stimulus file (doc/model.rst)"""
    zap_pad, zap_v, zap_c, zap_r, zap_l = zap
    lines = ["# written by model/bench.py", f"dt 1 {dt:.6g}", f"tstop 1 {tstop:.6g}",
             f"tout 1 {tout:.6g}",
             f"src_pwl {len(pwl) * 2} " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pwl),
             f"src_r 1 {rsrc:.6g}", f"zap_pad 1 {zap_pad}", f"zap_v 1 {zap_v:.6g}",
             f"zap_c 1 {zap_c:.6g}", f"zap_r 1 {zap_r:.6g}", f"zap_l 1 {zap_l:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def deck_options():
    """the options line of benches/hold.sp, so both hold runs match"""
    lines = [line for line in HOLD_DECK.read_text().splitlines() if line.startswith(".options")]
    if len(lines) != 1:
        fail(f"{HOLD_DECK} has {len(lines)} .options lines, not one")
    return lines[0]


def transistor_deck(path, title, header, netlist, body):
    """a deck from the corner's header and cells, the bank and its environment"""
    path.write_text("\n".join([
        title, "", "* includes", f".include {header}", f".include {netlist}",
        f".include {BANK}", f".include {ENV}", "", "* options", deck_options(), "",
        body, "", ".end", ""]))


ZAP_BODY = """* HBM tester on pad {pad}
Xhbm hbm 0 hbm_tester
RSEL hbm pad{pad} 1m

* the bank, unpowered, with the VSS pad as ground
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* control, the same transient as benches/zap.sp
.control
set num_threads=1
save v(pad{pad}) v(vss{pad}) v(vdd{pad}) v(xbank.xs{pad}.gate) i(l.xhbm.lhbm)
tran 0.2n 300n 0 10n uic
let tend = time[length(time) - 1]
if tend > 299.9e-9
  let vb = v(pad{pad}) - v(vss{pad})
  let peak = vecmax(vb)
  echo "vbuf_pad{pad} = $&peak"
else
  echo "vbuf_pad{pad} = failed"
end
set wr_singlescale
set wr_vecnames
wrdata zap.dat v(pad{pad}) v(vss{pad}) v(vdd{pad}) v(xbank.xs{pad}.gate) i(l.xhbm.lhbm)
.endc"""


def ngspice_folder(folder):
    """a run folder with the kit's .spiceinit"""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        fail(f"no {init}")
    shutil.copy(init, folder / ".spiceinit")


def printed(log, name):
    """the number printed as 'name = number' in a log"""
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        fail(f"{log}: {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{log}: {name} = {found[0]}")


def model_hold(folder):
    """hold time and re-fires of the model's hold table, as the hold bench measures"""
    columns = hold_measure.read_columns(str(folder / "hold.dat"))
    times = columns["time"]
    holds, refires = [], 0
    for k in range(hold_measure.GATES):
        gate, rail = columns[f"gate{k}"], columns[f"rail{k}"]
        fall, reason = hold_measure.first_fall(times, gate, rail)
        if fall is None:
            fail(f"model gate {k} {reason}")
        holds.append(hold_measure.hold_time(times, gate, rail, fall))
        refires += hold_measure.refires(gate, rail, fall)
    return min(holds), refires


def table(path):
    """a model output table as columns by name"""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        fail(f"{path}: ragged or empty table")
    return {name: [float(row[i]) for row in rows] for i, name in enumerate(names)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder.is_dir() or not header or not netlist or temp is None or vdd is None:
        fail("needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_VDD")
    for path in (header, netlist):
        if not Path(path).is_file():
            fail(f"no {path}")

    # the transistors: the hold test from the shared include, and the pad-1 zap,
    # which run beside the block benches and the model; each is one ngspice
    # process of one thread
    def transistors():
        hold = folder / "hold"
        ngspice_folder(hold)
        transistor_deck(hold / "hold.sp", "lisca model bench: the transistors' hold test",
                        header, netlist, f".include {HOLD_STIMULUS}")
        t_hold = run(["ngspice", "-b", "hold.sp"], hold, "hold.log")
        measured = subprocess.run([sys.executable, ROOT / "benches" / "hold_measure.py", hold],
                                  capture_output=True, text=True)
        (hold / "measure.log").write_text(measured.stdout + measured.stderr)
        if measured.returncode != 0:
            fail(f"hold_measure failed: {measured.stderr.strip()}")
        hold_ns = printed(hold / "measure.log", "hold_ns")
        zapf = folder / "zap"
        ngspice_folder(zapf)
        transistor_deck(zapf / "zap.sp", f"lisca model bench: the transistors' zap on pad {ZAP_PAD}",
                        header, netlist, ZAP_BODY.format(pad=ZAP_PAD))
        t_zap = run(["ngspice", "-b", "zap.sp"], zapf, "zap.log")
        vbuf = printed(zapf / "zap.log", f"vbuf_pad{ZAP_PAD}")
        return hold_ns, vbuf, t_hold, t_zap

    pool = ThreadPoolExecutor(max_workers=1)
    beside = pool.submit(transistors)

    # block benches on the transistors, and the fit
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    t_blocks = run([sys.executable, FIT, "run", "--header", header, "--netlist", netlist,
                    "--dir", blocks], folder, "fit_run.log")
    params = folder / "params.txt"
    run([sys.executable, FIT, "fit", "--dir", blocks, "--temp", temp, "--bank", BANK,
         "--env", ENV, "--clamp", CLAMP, "--out", params], folder, "fit.log")

    # the model: compiled once, then the hold stimulus, the zap and the ramp
    run(["iverilog", "-g2012", "-o", folder / "lisca_model.vvp", MODEL], folder, "iverilog.log")
    vpad, tedge, rsrc, tstop = hold_stimulus()
    zap_v, zap_c, zap_r, zap_l = tester()
    ramp_v, ramp_edge, ramp_r, ramp_stop = ramp_stimulus(float(vdd))
    no_zap = (0, 0.0, zap_c, zap_r, zap_l)
    cases = {
        "hold": (HOLD_DT, tstop, [(0.0, 0.0), (tedge, vpad)], rsrc, no_zap),
        "zap": (ZAP_DT, ZAP_STOP, [(0.0, 0.0)], 0.0, (ZAP_PAD, zap_v, zap_c, zap_r, zap_l)),
        "ramp": (RAMP_DT, ramp_stop, [(0.0, 0.0), (ramp_edge, ramp_v)], ramp_r, no_zap),
    }
    runs = {}
    for name, (dt, stop, pwl, rs, zap) in cases.items():
        sub = folder / f"model_{name}"
        sub.mkdir(exist_ok=True)
        write_stimulus(sub / "stimulus.txt", dt, stop, dt, pwl, rs, zap)
        runs[name] = run(["vvp", "-n", folder / "lisca_model.vvp", f"+params={params}",
                          "+stim=stimulus.txt", f"+out={name}.dat"], sub, "model.log")

    hold_model, refires_model = model_hold(folder / "model_hold")
    zap = table(folder / "model_zap" / "zap.dat")
    ramp = table(folder / "model_ramp" / "ramp.dat")
    vbuf_model = max(zap["vbuf"])
    ramp_isup = max(ramp["isup"])
    ramp_iclamp = max(sum(ramp[f"iclamp{k}"][i] for k in range(10)) for i in range(len(ramp["time"])))

    hold_ns, vbuf, t_hold, t_zap = beside.result()
    pool.shutdown()

    hold_model_ns = hold_model * 1e9
    print(f"hold_model_ns = {hold_model_ns:.4f}")
    print(f"hold_ns = {hold_ns:.4f}")
    print(f"hold_error_pct = {abs(hold_model_ns - hold_ns) / hold_ns * 100:.4f}")
    print(f"gate_refires_model = {refires_model}")
    print(f"vbuf_model_pad{ZAP_PAD} = {vbuf_model:.4f}")
    print(f"vbuf_pad{ZAP_PAD} = {vbuf:.4f}")
    print(f"vbuf_error_pct = {abs(vbuf_model - vbuf) / vbuf * 100:.4f}")
    print(f"ramp_isup_model_ma = {ramp_isup * 1e3:.6g}")
    print(f"ramp_iclamp_model_ma = {ramp_iclamp * 1e3:.6g}")
    print(f"blocks_s = {t_blocks:.1f}")
    print(f"model_hold_s = {runs['hold']:.1f}")
    print(f"model_zap_s = {runs['zap']:.1f}")
    print(f"model_ramp_s = {runs['ramp']:.1f}")
    print(f"hold_s = {t_hold:.1f}")
    print(f"zap_s = {t_zap:.1f}")


if __name__ == "__main__":
    main()
