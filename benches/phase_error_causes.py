#!/usr/bin/env python3
"""Static phase error of the loop from charge balance at the lock point, split into its causes."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
from hatchring import measure, model, phase_split, waveform  # noqa: E402
from hatchring.presets import RELEASE  # noqa: E402

# the phase error ramps by RAMP a cycle, since ref runs RAMP faster than div; the pump settles
# within a cycle, so each cycle stands for a static point. The first SETTLE cycles after release
# are left out.
RAMP = 12e-12
CYCLES = 26
SETTLE = 2
FIRST_ERROR = -100e-12

# the divider's clock: clk_out's load, edges near those of the d2s buffer; its rising edges lie
# 0.4 ns after release, so both dividers count the same edges from it
CLOCK_EDGE = 100e-12
CLOCK_DELAY = 0.4e-9
STEP = 20e-12

# ref's pulse crosses vdd/2 half its edge after its start
REF_EDGE = 375e-12

# the filter is left out of the transient, because any move of vreg that is not periodic in the
# window reaches vcontrol through C1 and C2, and the ring runs on a held line of its own for the
# same reason; both are on vctrl in the leakage deck
BALANCE = """hatchring charge balance at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ring.spice"
{kit_cells}
.options klu

vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
vrstb rstb 0 pwl(0 0 {release} 0 {release_end} {vdd})

* the blocks of pll around vctrl, connected as there
xregulator vdd vbg high vreg pgood 0 regulator
xcp_bias vreg high nbias pbias 0 cp_bias
xpfd vdd ref div up upb dn dnb 0 pfd
xcharge_pump vreg up upb dn dnb high {band0} {band1} nbias pbias vctrl 0 charge_pump
xcal_tap vreg low nbias vcal 0 cal_tap
xreplica_bias vreg vctrl {band0} {band1} nbias vbn 0 replica_bias
xtspc_divider vdd clk_out {n0} {n1} {n2} {n3} rstb div 0 tspc_divider
{filter}
cwire_up up 0 10f $ estimated wire load
cwire_upb upb 0 10f $ estimated wire load
cwire_dn dn 0 10f $ estimated wire load
cwire_dnb dnb 0 10f $ estimated wire load
cwire_vctrl vctrl 0 20f $ estimated wire load
cwire_vbn vbn 0 20f $ estimated wire load
cwire_nbias nbias 0 15f $ estimated wire load
cwire_pbias pbias vreg 15f $ estimated wire load
cwire_vcal vcal 0 10f $ estimated wire load
cwire_div div 0 10f $ estimated wire load
cwire_clk_out clk_out 0 10f $ estimated wire load

* vctrl held at the lock point; its current is the pump's and the leakage
vcontrol vctrl 0 {vctrl}

* the divider's clock in place of the ring and d2s buffer
vclock clock_source 0 pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {clock_high} {clock_period})
rclock clock_source clk_out 50
cadc clk_out 0 150f

{reference}
{analysis}
.end
"""

HELD_RING = """vhold hold 0 {vctrl}
xring vreg hold vbn {band0} {band1} p0 n0r p1 n1r p2 n2r p3 n3r 0 ring"""

FILTER_AND_RING = """xloop_filter vreg vctrl vcal low high 0 loop_filter
xring vreg vctrl vbn {band0} {band1} p0 n0r p1 n1r p2 n2r p3 n3r 0 ring"""

TRANSIENT = """.ic v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0
.save v(ref) v(div) v(up) v(dn) v(vreg) i(vcontrol)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p {stop} 0 {step}
wrdata {name}.txt v(ref) v(div) v(up) v(dn) v(vreg) i(vcontrol)
.endc"""

# the PFD's flip-flops hold either state at DC; the nodeset leads the operating point to both cleared
IDLE_OP = """.nodeset v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0
.control
set num_threads=1
op
let leak = i(vcontrol)
let up_level = v(up)
let dn_level = v(dn)
echo leak_a = $&leak
echo up_v = $&up_level
echo dn_v = $&dn_level
.endc"""

# ref as the loop deck gives it, at the ramped period
PULSE_REFERENCE = """* reference, 300 ps 10-90% edges through 50 ohm
vreference ref_source 0 pulse(0 {vdd} {delay} 375p 375p {high} {period})
rreference ref_source ref 50"""

# ref held low through 50 ohm and the clock stopped, for the idle operating point
IDLE_REFERENCE = """vreference ref_source 0 0
rreference ref_source ref 50"""

# ref with div's own edges, from a twin divider on a clock at the ramped period
TWIN_REFERENCE = """* reference from a twin of the divider, so ref has div's edges and load
vtwin twin_source 0 pulse(0 {vdd} {delay} {clock_edge} {clock_edge} {high} {period})
rtwin twin_source twin_clk 50
ctwin twin_clk 0 160f
xtwin vdd twin_clk {n0} {n1} {n2} {n3} rstb ref 0 tspc_divider
cwire_ref ref 0 10f $ as on div"""


def lock_point(runner, divide):
    """Band that calibration keeps and the lock voltage in it, measured as the loop bench measures them;
    also the pump's held currents and the PFD's reset width."""
    band, p, vctrl = loop.lock_point(runner, divide)
    up, down = model.pump_currents(p, band, vctrl)
    return band, vctrl, up, down, p.reset_s


def balance_deck(setting, name, band, vctrl, divide, twin=False, first_div=None, idle=False, whole=False):
    """Charge-balance deck; without twin, first_div is the time of div's first counted edge. The idle
    deck holds ref low and the divider in reset, for the operating point, and the whole deck adds the
    filter and the ring on vctrl."""
    vdd = setting.vdd
    line = ("low", "high")
    code = {f"n{bit}": line[(divide >> bit) & 1] for bit in range(4)}
    clock_period = loop.T_REF / divide
    ref_period = loop.T_REF - RAMP
    bands = {"band0": line[band & 1], "band1": line[band >> 1]}
    if idle:
        reference = IDLE_REFERENCE
    elif twin:
        twin_period = ref_period / divide
        reference = TWIN_REFERENCE.format(
            vdd=vdd, delay=f"{CLOCK_DELAY - FIRST_ERROR:.4e}", clock_edge=f"{CLOCK_EDGE:.4e}",
            high=f"{twin_period / 2 - CLOCK_EDGE:.4e}", period=f"{twin_period:.6e}", **code)
    else:
        # ref's first edge lands one ramped period ahead of the first counted div edge
        delay = first_div - FIRST_ERROR - ref_period - REF_EDGE / 2
        reference = PULSE_REFERENCE.format(vdd=vdd, delay=f"{delay:.6e}", high=f"{loop.T_REF / 2 - REF_EDGE:.4e}",
                                           period=f"{ref_period:.6e}")
    text = BALANCE.format(
        corner=setting.corner, header=setting.header, netlist=setting.netlist, root=ROOT,
        kit_cells=loop.kit_cell("sky130_fd_sc_hd__buf_2", setting.netlist), vdd=vdd, vbg=setting.vbg,
        release=f"{RELEASE:.4e}", release_end=f"{RELEASE + 100e-12:.4e}",
        vctrl=f"{vctrl:.5f}", **bands, **code,
        filter=(FILTER_AND_RING if whole else HELD_RING).format(vctrl=f"{vctrl:.5f}", **bands),
        clock_delay=f"{CLOCK_DELAY:.4e}", clock_edge=f"{CLOCK_EDGE:.4e}", clock_high=f"{clock_period / 2 - CLOCK_EDGE:.4e}",
        clock_period=f"{clock_period:.6e}", reference=reference,
        analysis=IDLE_OP if idle else TRANSIENT.format(stop=f"{RELEASE + (CYCLES + 0.6) * loop.T_REF:.4e}",
                                                         step=f"{STEP:.4e}", name=name))
    return text


def sweep(runner, name, text, vdd):
    """Records of one balance run: the per-cycle table and the div edges."""
    runner.run(name, text)
    table = waveform.read(runner.setting.folder / f"{name}.txt", ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(vcontrol)"])
    time, level = table.time, vdd / 2
    measure.require_record(time, RELEASE + CYCLES * loop.T_REF, STEP)
    ref = measure.crossings(time, table["v(ref)"], level, "rise")
    div = measure.crossings(time, table["v(div)"], level, "rise")
    counted = div[div > RELEASE + loop.T_REF / 2]
    if len(counted) < CYCLES - 1:
        raise blocks.BlockError(f"{name}: {len(counted)} counted div edges, {CYCLES - 1} expected")
    rows = phase_split.cycles(time, table["i(vcontrol)"], table["v(up)"], table["v(dn)"], ref,
                              counted[SETTLE:], level, loop.T_REF)
    return rows, counted


def causes_mode(setting, options):
    runner = blocks.Runner(setting)
    band, vctrl, up, down, reset = lock_point(runner, options.divide)
    print("figures below come from the schematic with the extracted pump and cp_bias")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.6g}")
    print(f"iup_ua = {up * 1e6:.6g}")
    print(f"idn_ua = {down * 1e6:.6g}")
    print(f"reset_ps = {reset * 1e12:.6g}")

    # same edges first, whose run also places div for the other
    same, div = sweep(runner, "balance_twin",
                      balance_deck(setting, "balance_twin", band, vctrl, options.divide, twin=True), setting.vdd)
    rows, _ = sweep(runner, "balance_ref",
                    balance_deck(setting, "balance_ref", band, vctrl, options.divide, first_div=div[0]), setting.vdd)

    # leakage of every block on vctrl, and of those in the transients, which already hold theirs
    leaks = {}
    for label, whole in (("whole", True), ("balance", False)):
        log = runner.run(f"idle_{label}", balance_deck(setting, f"idle_{label}", band, vctrl, options.divide,
                                                       idle=True, whole=whole))
        for line in ("up_v", "dn_v"):
            if blocks._echoed(log, line) > setting.vdd / 2:
                raise blocks.BlockError(f"the idle operating point of the {label} deck has {line[:2]} asserted")
        leaks[label] = blocks._echoed(log, "leak_a")
    leak = leaks["whole"]

    for label, table in (("twin", same), ("ref", rows)):
        for error, current, overlap in table:
            print(f"point {label} error_ps {error * 1e12:.2f} current_na {current * 1e9:.3f} overlap_ps {overlap * 1e12:.1f}")

    # the filter's and ring's leakage is added to the transients' balance
    ref_zero, slope = phase_split.balance_zero(rows[:, 0], rows[:, 1])
    twin_zero, twin_slope = phase_split.balance_zero(same[:, 0], same[:, 1])
    total = ref_zero + (leak - leaks["balance"]) / -slope
    same_edges = twin_zero + (leak - leaks["balance"]) / -twin_slope
    overlap = float(np.interp(ref_zero, rows[:, 0], rows[:, 2]))
    terms = phase_split.split(total, same_edges, slope, leak, up, down, overlap, loop.T_REF)

    print(f"icp_slope_ua = {terms['pump_a'] * 1e6:.6g}")
    print(f"icp_slope_twin_ua = {-twin_slope * loop.T_REF * 1e6:.6g}")
    print(f"leak_na = {leak * 1e9:.6g}")
    print(f"leak_balance_deck_na = {leaks['balance'] * 1e9:.6g}")
    print(f"overlap_ps = {overlap * 1e12:.6g}")
    print(f"balance_ref_ps = {ref_zero * 1e12:.6g}")
    print(f"balance_twin_ps = {twin_zero * 1e12:.6g}")
    print(f"same_edges_ps = {same_edges * 1e12:.6g}")
    for name in ("receiver", "mismatch", "leakage", "sum", "switching", "total"):
        print(f"{name}_ps = {terms[name] * 1e12:.6g}")
    for name, seconds in runner.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(runner.cpu_s.values()):.1f}")


# mismatch sample

def sample_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the sample's seed."""
    lines = Path(header).read_text().splitlines()
    switched = [".param MC_MM_SWITCH=1" if line.strip() == ".param MC_MM_SWITCH=0" else line for line in lines]
    seeded = [f".option seed={seed}" if line.strip().startswith(".option seed=") else line for line in switched]
    if switched == lines or seeded == switched:
        raise blocks.BlockError(f"{header} holds no MC_MM_SWITCH=0 or no seed line to replace")
    return "\n".join(seeded) + "\n"


def pll_body():
    """Lines of pll.spice's subcircuit between its .subckt and .ends lines."""
    lines = (ROOT / "spice" / "pll.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".subckt pll "))
    last = next(index for index in range(first, len(lines)) if lines[index].startswith(".ends"))
    return lines[first], lines[first + 1:last]


# the pump bench's buffers, in its order: name, input and output
PUMP_BUFFERS = (("up", "up_in", "up"), ("upb", "upb_in", "upb"), ("dn", "dn_in", "dn"), ("dnb", "dnb_in", "dnb"),
                ("band0", "band0_in", "band0"), ("band1", "band1_in", "band1"), ("en", "en_in", "en"))
PUMP_LINES = ("xcp_bias ", "xcharge_pump ")


def sample_pll(check, without=()):
    """pll with the pump bench's seven kit buffers, cp_bias and charge pump placed first, so that a
    seed draws the pump bench's mismatch for them.

    In the loop (check false) the band and enable buffers drive the pump, ring and replica's lines from
    the pll's pins and the four pump-line buffers sit idle, since the PFD drives the pump. In the
    check, buffers, cp_bias and pump are wired as in the pump bench and every other block is tied to
    vss, so the DC run of the pump bench reads its mismatch. Both leave out the instances named in
    without.
    """
    head, body = pll_body()
    pump = [line for line in body if line.startswith(PUMP_LINES)]
    rest = [line for line in body if not line.startswith(PUMP_LINES)]
    if len(pump) != 2:
        raise blocks.BlockError("pll.spice holds no single xcp_bias and xcharge_pump")
    if check:
        lines = [".subckt pll_check vdd vreg vctrl up_in upb_in dn_in dnb_in band0_in band1_in en_in vss"]
        lines += [f"xbuf_{name} {source} vss vss vdd vdd {output} sky130_fd_sc_hd__buf_2"
                  for name, source, output in PUMP_BUFFERS]
        lines += ["xcp_bias vreg en nbias pbias vss cp_bias",
                  "xcharge_pump vreg up upb dn dnb en band0 band1 nbias pbias vctrl vss charge_pump"]
        for line in rest:
            words = line.split("$")[0].split()
            if words and words[0][0].lower() == "x" and words[0] not in without:
                lines.append(" ".join([words[0]] + ["vss"] * (len(words) - 2) + [words[-1]]))
        lines += ["cwire_up up vss 10f", "cwire_upb upb vss 10f", "cwire_dn dn vss 10f", "cwire_dnb dnb vss 10f",
                  "cwire_nbias nbias vss 15f", "cwire_pbias pbias vreg 15f", "cwire_vctrl vctrl vss 20f",
                  ".ends pll_check"]
        return "\n".join(lines) + "\n"
    words = head.split()
    ports = ["pump_en_pin" if word == "pump_en" else f"{word}_pin" if word in ("band0", "band1") else word
             for word in words[2:]]
    lines = [f".subckt pll_sample {' '.join(ports)}",
             "* the pump bench's buffers, cp_bias and pump first, as its seed draws them"]
    rest = [line for line in rest if line.split()[:1] not in ([name] for name in without)]
    for name, _, output in PUMP_BUFFERS:
        if output in ("band0", "band1"):
            lines.append(f"xbuf_{name} {output}_pin vss vss vdd vdd {output} sky130_fd_sc_hd__buf_2")
        elif output == "en":
            lines.append("xbuf_en pump_en_pin vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2")
        else:
            level = "vdd" if output in ("up", "dnb") else "vss"
            lines.append(f"xbuf_{name} {level} vss vss vdd vdd idle_{output} sky130_fd_sc_hd__buf_2")
    lines += pump + rest + [".ends pll_sample"]
    return "\n".join(lines) + "\n"


def check_deck(setting, header):
    """The pump bench's deck with its buffers, bias and pump inside pll_check."""
    text = (ROOT / "benches" / "pump.sp").read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    kept = []
    placed = False
    for line in lines:
        word = line.split()[0] if line.split() else ""
        if word.startswith(("xbuf_", "xcp_bias", "xcharge_pump", "cwire_")):
            if not placed:
                kept.append("xpll vdd vreg vctrl up_in upb_in dn_in dnb_in band0_in band1_in en_in 0 pll_check")
                placed = True
            continue
        kept.append(line)
    if not placed:
        raise blocks.BlockError("pump.sp holds no buffers to replace")
    includes = [f'.include "{header}"', f'.include "{setting.netlist}"', f'.include "{ROOT}/spice/ring.spice"',
                '.include "pll_check.spice"', loop.kit_cell("sky130_fd_sc_hd__buf_2", setting.netlist)]
    return "\n".join([kept[0], *includes, *kept[1:]]) + "\n"


def first_instance(lines):
    """Index of the first subcircuit instance at top level, outside every .subckt definition."""
    depth = 0
    for index, line in enumerate(lines):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            return index
    raise blocks.BlockError("the loop deck holds no instance at top level")


def sample_deck(deck, header):
    """The loop deck rewritten onto the sample header and pll_sample, with xpll ahead of every other instance."""
    lines = deck.read_text().splitlines()
    lines[1] = f'.include "{header}"'
    index = next(index for index, line in enumerate(lines) if line.endswith('/spice/pll.spice"'))
    lines[index] = '.include "pll_sample.spice"'
    instance = next(index for index, line in enumerate(lines) if line.startswith("xpll ") and line.endswith(" pll"))
    xpll = lines.pop(instance)[:-len(" pll")] + " pll_sample"
    lines.insert(first_instance(lines), xpll)
    deck.write_text("\n".join(lines) + "\n")


def pump_check(runner, seed, without=()):
    """mismatch_pct of the pump bench's DC run on the pump inside the sample deck's order, at seed."""
    folder = runner.setting.folder
    header = folder / f"header_seed{seed}.spice"
    header.write_text(sample_header(runner.setting.header, seed))
    (folder / "pll_check.spice").write_text(sample_pll(True, without))
    name = f"pump_check_seed{seed}" + "".join(f"_without_{instance}" for instance in without)
    log = runner.run(name, check_deck(runner.setting, header))
    values = [line.split("=", 1)[1] for line in log.splitlines() if line.startswith("mismatch_pct =")]
    if len(values) != 1:
        raise blocks.BlockError(f"the pump check at seed {seed} printed no mismatch_pct")
    return float(values[0]), header


def sample_mode(setting, options):
    runner = blocks.Runner(setting)
    seeds = [int(word) for word in options.seed.split(",")]
    for seed in seeds:
        mismatch, header = pump_check(runner, seed)
        print(f"check_mismatch_seed{seed}_pct = {mismatch:.11g}")
    for instance in options.without if options.check_only else ():
        mismatch, _ = pump_check(runner, seeds[0], (instance,))
        print(f"check_mismatch_seed{seeds[0]}_without_{instance}_pct = {mismatch:.11g}")
    print(f"cpu_pump_check_s = {sum(runner.cpu_s.values()):.1f}")
    if options.check_only:
        return
    if len(seeds) != 1:
        raise blocks.BlockError("the closed loop takes one seed")
    without = tuple(options.without)
    if without:
        mismatch, header = pump_check(runner, seeds[0], without)
        print(f"check_mismatch_seed{seeds[0]}_{'_'.join(f'without_{name}' for name in without)}_pct = {mismatch:.11g}")
    (setting.folder / "pll_sample.spice").write_text(sample_pll(False, without))

    # the loop bench's own flow, with its deck moved onto the sample
    def write_sample(*args, **keywords):
        deck = loop.write_deck(*args, **keywords)
        sample_deck(deck, header)
        return deck

    loop.loop_mode(setting, argparse.Namespace(divide=options.divide, phase_error=loop.PHASE_STEP, stop=None,
                                               step=None, ripple=False), write=write_sample)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divide", type=int, choices=loop.MODULI, default=loop.DIVIDE, help="the modulus N")
    parser.add_argument("--seed", default=None, help="closed loop on the pump bench's mismatch sample at this seed, "
                        "or with --check-only the pump's mismatch at each of a list of seeds")
    parser.add_argument("--check-only", action="store_true", help="with --seed, only the pump check")
    parser.add_argument("--without", nargs="*", default=[], help="pll instances left out of the loop and its "
                        "check; with --check-only, the first seed is also checked with each of them left out")
    options = parser.parse_args()
    setting = blocks.setting_from_environment()
    try:
        if options.seed is None:
            causes_mode(setting, options)
        else:
            sample_mode(setting, options)
    except (blocks.BlockError, model.ModelError, measure.MeasureError, waveform.WaveformError,
            loop.SpiceError) as error:
        sys.exit(f"phase error bench failed at {setting.corner}: {error}")


if __name__ == "__main__":
    main()
