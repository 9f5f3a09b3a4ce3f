#!/usr/bin/env python3
"""model_fit: the timed model's parameters from block runs at one corner, and the model's access
time against the extracted slice's at the same corner.

Run by signoff as a command bench, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Every deck includes the header and the netlist of this corner.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
CODES = range(8)
SPLITS_MV = (50, 100, 200, 400, 800)
OFFSET_SEEDS = range(1, 11)
OFFSET_STEPS = 12

# The sequencer's bridges put a line's 50% point 1.7 ns after its clk4 edge (1.6 ns of delay and
# half of a 0.2 ns ramp), in the model as in every bench. Each block run starts at such a bridge.
T_LINE = 1.7

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|failed!|no such vector|could not find", re.I)


def flat_cells(text):
    """Nodes inside the extracted slice are named xcell0_q, not xcell0.q."""
    return re.sub(r"(xslice\.xcell\d+)\.", r"\1_", text) if "xcell0_q" in Path(NETLIST).read_text() else text


# Decks are inlined without their copy of column_slice, so that the netlist's extracted one is used.
def inline(path):
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
        elif (target := (path.parent / match[1]).resolve()) != (ROOT / "spice/column_slice.spice").resolve():
            lines += inline(target)
    return lines


def ngspice(name, body, header=HEADER):
    deck = RUN / f"{name}.sp"
    deck.write_text(f"model_fit {name}\n.include \"{header}\"\n.include \"{NETLIST}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True, timeout=1500)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines() if TROUBLE.search(line)]
    if done.returncode or trouble:
        sys.exit(f"model_fit: deck {name} failed ({done.returncode}): {trouble[:2]}")
    values = {}
    for line in done.stdout.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"model_fit: deck {deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


# READ CHAIN
# The slice's own harness (control, row decoder, replica column, loads and the extracted slice)
# with its bridges replaced by sources, so the read of 0 runs at each code from one edge of
# pre_n, wl_en, rd and sae at the pins, all at 50% at 1.1 ns. wl_en falls at E1, 5 ns later.
# Each code gives the rise of the wordline and rwl to VDD/2, the wordline's rise to done (which
# includes the close of the row), done to the latch tails, the read pulse, the bitline swing at
# the close and the split at the tail. done cuts the wordline short of its underdriven level, so
# its peak is printed, not the level.
BRIDGES = re.compile(r"^(\.model\s+to_(analog|digital)|adac|aadc)\b", re.I)


def harness():
    lines, dropped, bridge = [], 0, False
    for line in inline(ROOT / "benches/slice_harness.spice"):
        if BRIDGES.match(line) or (bridge and line.startswith("+")):
            bridge, dropped = True, dropped + 1
            continue
        bridge = False
        lines.append(line)
    if dropped < 4:
        sys.exit("model_fit: benches/slice_harness.spice no longer has the bridges that the chain run replaces")
    lines += inline(ROOT / "benches/slice_column0.spice") + inline(ROOT / "benches/state_slice.spice")
    return flat_cells("\n".join(lines))


def chain_runs():
    low = ["wr_en", "col_sel1", "a1", "a2", "a3", "a4", "d0"]
    body = f"""
.param vdd={VDD}
{harness()}
vpre pre_n_s 0 pwl(0 0 1n 0 1.2n {VDD})
vwl_en wl_en_s 0 pwl(0 0 1n 0 1.2n {VDD} 6n {VDD} 6.2n 0)
vrd rd_s 0 pwl(0 0 1n 0 1.2n {VDD})
vsae sae_s 0 pwl(0 0 1n 0 1.2n {VDD})
vcol_sel0 col_sel0_s 0 {VDD}
{"".join(f"v{name} {name}_s 0 0{chr(10)}" for name in low)}
.save v(wl_en_s) v(sae) v(wl0) v(rwl) v(done) v(sae_left) v(bl0) v(blb0) v(dl0) v(dlb0) v(q0)
.control
{"".join(f'''alterparam code={code}
reset
tran 5p 8n
meas tran peak{code} max v(wl0) from=1n to=8n
meas tran replica{code} max v(rwl) from=1n to=8n
meas tran edge{code} when v(wl_en_s)={VDD / 2} rise=1
meas tran gates{code} when v(sae)={VDD / 2} rise=1
meas tran up{code} when v(wl0)={VDD / 2} rise=1
meas tran rwl{code} when v(rwl)={VDD / 2} rise=1
meas tran done{code} when v(done)={VDD / 2} rise=1
meas tran tail{code} when v(sae_left)={VDD / 2} rise=1
meas tran down{code} when v(wl0)={VDD / 2} fall=1
meas tran bl_close{code} find v(bl0) at=$&down{code}
meas tran blb_close{code} find v(blb0) at=$&down{code}
meas tran dl_tail{code} find v(dl0) at=$&tail{code}
meas tran dlb_tail{code} find v(dlb0) at=$&tail{code}
meas tran held{code} find v(q0) at=$&tail{code}
meas tran resolved{code} when v(q0)={VDD / 2} fall=1
destroy all
''' for code in CODES)}
quit
.endc
"""
    values = ngspice("chain", body)

    def each(name, scale=1e9):
        return [scale * value for value in need(values, [f"{name}{code}" for code in CODES], "chain")]

    peaks, replicas, held = each("peak", 1), each("replica", 1), each("held", 1)
    edges, gates, ups, rwls, dones = each("edge"), each("gates"), each("up"), each("rwl"), each("done")
    tails, downs, qs = each("tail"), each("down"), each("resolved")
    splits = [1e3 * (dlb - dl) for dl, dlb in zip(each("dl_tail", 1), each("dlb_tail", 1))]
    swings = [1e3 * (blb - bl) for bl, blb in zip(each("bl_close", 1), each("blb_close", 1))]

    # The model fires the tails at the later of sae and done, takes the split at the tails as
    # fixed by the close, and q from the latch alone.
    for code in CODES:
        if dones[code] < gates[code]:
            sys.exit(f"model_fit: done rose before sae opened the sense gates at code {code}")
        if tails[code] < downs[code]:
            sys.exit(f"model_fit: the latch tails rose before the row closed at code {code}")
        if held[code] < VDD / 2:
            sys.exit(f"model_fit: q fell before the latch tails rose at code {code}")
        if splits[code] <= 0:
            sys.exit(f"model_fit: no split at the latch tail at code {code}")

    def between(starts, ends):
        return [end - start for start, end in zip(starts, ends)]

    return {"peak": peaks, "replica": replicas, "row": between(edges, ups), "rwl": between(edges, rwls),
            "detect": between(ups, dones), "sae": between(dones, tails), "open": between(edges, gates),
            "pulse": between(ups, downs), "latch": between(tails, qs), "swing": swings, "split": splits}


# LATCH
# The sense gate of control fires sae_left into the slice's amplifier and three more, from done
# with sae already high. The slice is extracted in sign-off runs, and its amplifier's wire slows
# the latch against the schematic's. Precharge is off, the leg on, and dl is driven below dlb by
# each split, so the amplifier resolves q low.
def latch_runs():
    state = [f".ic v(xslice.xcell{row}.q)={VDD} v(xslice.xcell{row}.qb)=0" for row in range(16)]
    body = f"""
.include "{ROOT}/spice/control.spice"
.param split=0.1
vdd vdd 0 {VDD}
vss vss 0 0
vdone done 0 pwl(0 0 2n 0 2.1n {VDD})
xcontrol vdd vdd done vss vdd vss pre_n_left pre_n_right sae_left sae_right wr_en_b
+ wsel0 sel0_n wsel1 sel1_n vdd vss control
xslice bl blb {" ".join(["vss"] * 16)} vdd vdd vss dl dlb vss vss sae_left q vdd vss column_slice
{"".join(f"xload{k} vdd vdd sae_left q{k} vdd vss sense_amp{chr(10)}" for k in range(1, 4))}
{"".join(f"xload{k} vdd vdd sae_right q{k} vdd vss sense_amp{chr(10)}" for k in range(4, 8))}
vdl dl_s 0 pwl(0 {VDD} 1n {VDD} 1.2n {{{VDD}-split}})
rdl dl_s dl 1k
rdlb dlb vdd 1k
cq q vss 5f
{flat_cells(chr(10).join(state))}
.control
{"".join(f'''alterparam split={split / 1000}
reset
tran 2p 5n
meas tran resolve{index} trig v(sae_left) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} fall=1
destroy all
''' for index, split in enumerate(SPLITS_MV))}
quit
.endc
"""
    values = ngspice("latch", body)
    resolves = [1e9 * value for value in need(values, [f"resolve{index}" for index in range(len(SPLITS_MV))], "latch")]
    # Least squares of resolve = t_latch + tau_latch * ln(vdd / split).
    logs = [math.log(1000 * VDD / split) for split in SPLITS_MV]
    mean_log, mean_resolve = sum(logs) / len(logs), sum(resolves) / len(resolves)
    tau = sum((x - mean_log) * (y - mean_resolve) for x, y in zip(logs, resolves)) / sum((x - mean_log) ** 2 for x in logs)
    return mean_resolve - tau * mean_log, tau


# SLICE
# The reference: code_sweep's read of 0 on the extracted slice, inlined here so that it runs on
# this corner's netlist.
def slice_run(code):
    (RUN / "slice.vvp").unlink(missing_ok=True)
    (RUN / "slice.vvp").symlink_to(ROOT / "build/cosim/slice.vvp")
    text = "\n".join(inline(ROOT / "benches/code_sweep.sp")[1:])
    text = text.replace('"$ROOT/build/cosim/slice.vvp"', '"./slice.vvp"')
    text = re.sub(r"(?m)^\.param code=3$", f".param code={code}", text)
    values = ngspice("slice", f".param vdd={VDD}\n" + flat_cells(text))
    return need(values, ["access_ns", "cm_drop_mv", "split_mv"], "slice")


# OFFSET
# The sense amplifier with its mux legs, precharge and write driver, as in sa_offset, under the
# kit's mismatch at fixed seeds, one ngspice run a seed because a run keeps its sample across
# reset. The inputs are centred at the slice's common mode at sae, and the offset is found by
# bisection to 0.24 mV within +-500 mV, since single samples reach 250 mV at sf_cold.
def offset_runs(drop_mv):
    body = f"""
.param dv=0
vdd vdd 0 {VDD}
vss vss 0 0
vbl bl_s 0 pwl(0 {VDD} 2.2n {VDD} 2.35n {{{VDD}-{drop_mv / 1000}+dv/2}})
vblb blb_s 0 pwl(0 {VDD} 2.2n {VDD} 2.35n {{{VDD}-{drop_mv / 1000}-dv/2}})
rbl bl_s bl0 5k
rblb blb_s blb0 5k
cbl bl0 0 20f
cblb blb0 0 20f
xmux0 bl0 blb0 dl dlb vdd vss vdd vss col_mux
rbl1 vdd bl1 5k
rblb1 vdd blb1 5k
cbl1 bl1 0 20f
cblb1 blb1 0 20f
xmux1 bl1 blb1 dl dlb vss vdd vdd vss col_mux
cdl dl 0 5f
cdlb dlb 0 5f
vpre pre_s 0 pwl(0 0 2n 0 2.15n {VDD})
rpre pre_s pre_n 2k
xpre dl dlb pre_n vdd precharge
xwrite dl dlb vss vss vdd vss write_driver
vsae sae_s 0 pwl(0 0 4.6n 0 4.75n {VDD})
rsae sae_s sae 2k
xsa dl dlb sae q vdd vss sense_amp
cq q 0 5f
.control
save q
setplot const
let lo = -0.5
let hi = 0.5
let qlo = 0
let qhi = 0
let qmid = 0
let count = 0
alterparam dv = $&lo
reset
tran 5p 8.6n
let qlo = v(q)[length(v(q)) - 1]
destroy all
alterparam dv = $&hi
reset
tran 5p 8.6n
let qhi = v(q)[length(v(q)) - 1]
destroy all
if (qlo > {VDD / 2}) or (qhi < {VDD / 2})
  echo "error: offset not bracketed within +-500 mV"
  quit 1
end
while count < {OFFSET_STEPS}
  let mid = 0.5 * (lo + hi)
  alterparam dv = $&mid
  reset
  tran 5p 8.6n
  let qmid = v(q)[length(v(q)) - 1]
  destroy all
  if qmid > {VDD / 2}
    let hi = mid
  else
    let lo = mid
  end
  let count = count + 1
end
let offset = 500 * (lo + hi)
echo "offset_mv = $&offset"
quit 0
.endc
"""
    # Each seed gets its own copy of the header, because ngspice keeps the first of two seed
    # options and the corner's header already sets one.
    offsets = []
    for seed in OFFSET_SEEDS:
        text = Path(HEADER).read_text()
        text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
        if switched != 1 or seeded != 1:
            sys.exit(f"model_fit: the header has no single mismatch switch and seed to set ({switched}, {seeded})")
        header = RUN / f"header_seed{seed}.spice"
        header.write_text(text)
        offsets.append(need(ngspice(f"offset{seed}", body, header), ["offset_mv"], f"offset{seed}")[0])
    return offsets


def offset_bound(offsets):
    """A 95% upper bound on the offset's RMS about zero, from chi-square with ten degrees of
    freedom (its 5% point is 3.940). The RMS keeps a mean offset, which the spread would drop."""
    if len(offsets) != 10:
        sys.exit("model_fit: the offset bound is set for ten samples")
    rms = math.sqrt(sum(offset ** 2 for offset in offsets) / len(offsets))
    return rms, rms * math.sqrt(len(offsets) / 3.940)


# MODEL
def model_run(parameters, code):
    (RUN / "params.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))
    sources = [ROOT / "model/fit_tb.sv", ROOT / "model/sram_model.sv", ROOT / "rtl/sram_seq.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(RUN / "fit.vvp"), *map(str, sources)], capture_output=True, text=True)
    if build.returncode:
        sys.exit(f"model_fit: iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(RUN / "fit.vvp"), f"+params={RUN / 'params.txt'}", f"+code={code}"],
                          capture_output=True, text=True, timeout=120)
    (RUN / "model.log").write_text(done.stdout + done.stderr)
    values = {match[1]: float(match[2]) for line in done.stdout.splitlines() if (match := VALUE.match(line))}
    if done.returncode or "fatal" in (done.stdout + done.stderr).lower():
        sys.exit(f"model_fit: the model run failed: {done.stdout.strip()[-200:]}")
    access, errors, unknown = need(values, ["access_ns", "read_errors", "x_reads"], "model")
    if unknown:
        sys.exit(f"model_fit: the model refuses code {code} at this corner (x on dout), so it has no access time")
    if errors:
        sys.exit("model_fit: the model read back the wrong data")
    return access


def refused_codes():
    """The codes at which the model, with the params.txt that model_run wrote, reads word 0 as x."""
    refused = []
    for code in CODES:
        done = subprocess.run(["vvp", "-n", str(RUN / "fit.vvp"), f"+params={RUN / 'params.txt'}", f"+code={code}"],
                              capture_output=True, text=True, timeout=120)
        (RUN / f"model{code}.log").write_text(done.stdout + done.stderr)
        values = {match[1]: float(match[2]) for line in done.stdout.splitlines() if (match := VALUE.match(line))}
        if done.returncode or "fatal" in (done.stdout + done.stderr).lower():
            sys.exit(f"model_fit: the model run at code {code} failed: {done.stdout.strip()[-200:]}")
        errors, unknown = need(values, ["read_errors", "x_reads"], f"model{code}")
        if errors and not unknown:
            sys.exit(f"model_fit: the model read back the wrong data at code {code}")
        if unknown:
            refused.append(code)
    return refused


if __name__ == "__main__":
    code = 3
    chain = chain_runs()
    t_latch, tau_latch = latch_runs()
    parameters = {"vdd": VDD, "t_line": T_LINE, "t_open": sum(chain["open"]) / len(CODES),
                  "t_sae": sum(chain["sae"]) / len(CODES), "t_latch": t_latch, "tau_latch": tau_latch}
    for name in ("row", "detect", "split"):
        parameters |= {f"{name}{k}": chain[name][k] for k in CODES}
    extracted, drop_mv, slice_split = slice_run(code)
    offsets = offset_runs(drop_mv)
    offset_rms, parameters["sigma_offset"] = offset_bound(offsets)
    model = model_run(parameters, code)
    refused = refused_codes()

    for name, value in parameters.items():
        print(f"{name} = {value:.5g}")
    for k in CODES:
        print(f"wl_peak{k} = {chain['peak'][k] / VDD:.4f}")
        print(f"rwl_peak{k} = {chain['replica'][k] / VDD:.4f}")
        print(f"rwl{k}_ns = {chain['rwl'][k]:.4f}")
        print(f"sae{k}_ns = {chain['sae'][k]:.4f}")
        print(f"pulse{k}_ns = {chain['pulse'][k]:.4f}")
        print(f"swing{k}_mv = {chain['swing'][k]:.1f}")
        print(f"latch{k}_ns = {chain['latch'][k]:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"slice_access_ns = {extracted:.4f}")
    print(f"slice_split_mv = {slice_split:.1f}")
    print(f"error_pct = {100 * abs(model - extracted) / extracted:.3f}")
    print(f"smallest_split_mv = {min(chain['split']):.1f}")
    print(f"split_sigmas = {min(chain['split']) / parameters['sigma_offset']:.2f}")
    print(f"cm_drop_mv = {drop_mv:.1f}")
    for seed, offset in zip(OFFSET_SEEDS, offsets):
        print(f"offset{seed}_mv = {offset:.2f}")
    print(f"offset_mean_mv = {sum(offsets) / len(offsets):.2f}")
    print(f"offset_rms_mv = {offset_rms:.2f}")
    for k in CODES:
        print(f"refused{k} = {int(k in refused)}")
    print(f"refused_codes = {len(refused)}")
