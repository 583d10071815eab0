import argparse
import os
import pathlib
import re
import subprocess

import numpy as np

import measure

HOLD_OHMS = "1e12"
COMPARED = ["outp", "outn", "sump", "sumn", "vcmfb_x", "vcm"]
TOLERANCE_V = 5e-3
SMALL_RESIDUE_V = 0.1       # input that leaves a residue of -0.1 V with c = +1
SWING_INPUT_V = 0.4         # residue of +0.8 V, outputs at vcm +- 0.4 V
RESET_BEFORE_S = 5e-9       # the reset state is read this long before pz falls, with p2 high
VCM_V = 0.9                 # middle of the 1.3 and 0.5 V references
LOST_V = 0.3                # both outputs this far to one side of vcm: the common-mode loop has lost them

# MDAC core held in amplify or in the Cf reset
# The connections of mdac_core are written out here so that probes sit at the leaf ports:
# outp_x and outn_x are the OTA's outputs, vcmfb_x is the CMFB's output, vdd_ota its supply pin.
CIRCUIT = """
.param video={video}
.param tclk={{video > 0.5 ? 250n : 1u}}
.param tpreset={{4*tclk}}
.param tamp={{8*tclk}}
.param tfreeze={{16*tclk}}
.param vcmin=0.9
.param vin={vin}

vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
ibias_src vdd_src ibias 10u
rbias_src vdd_src ibias 10meg
vspeed speed 0 {{video*vdd}}
vinp_src vinp_s 0 {{vcmin + vin/2}}
vinn_src vinn_s 0 {{vcmin - vin/2}}
rvinp vinp_s vinp 500
rvinn vinn_s vinn 500

* c = +1: t1 to t3 high
vt1 t1 0 {{vdd}}
vt2 t2 0 {{vdd}}
vt3 t3 0 {{vdd}}
vt4 t4 0 0
vt5 t5 0 0

{phases}

xbias ibias speed vbn vbnc vbp vbpc vbref vdd 0 bias
xarray vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb vdd 0 mdac_array
vsupply_ota vdd vdd_ota dc 0
xota sumn sump outp_x outn_x vcmfb vbn vbnc vbp vbpc vdd_ota 0 ota
xcmfb outp outn vcm vbref vcmfb_x p1 p1b p2 p2b pst pstb vdd 0 cmfb
xladder refp refn tap1 tap2 vcm tap4 tap5 0 ladder
xmux vinp vinn outp outn ps psb pr prb cmpp cmpn vdd 0 cmp_mux
xcmp1 cmpp cmpn tap1 tap5 0 q1 q1b vdd 0 comparator
xcmp2 cmpp cmpn tap2 tap4 0 q2 q2b vdd 0 comparator
xcmp3 cmpp cmpn vcm vcm 0 q3 q3b vdd 0 comparator
xcmp4 cmpp cmpn tap4 tap2 0 q4 q4b vdd 0 comparator
xcmp5 cmpp cmpn tap5 tap1 0 q5 q5b vdd 0 comparator
* outputs from the drawn core to the sub-ADC's mux
cwoutp outp 0 10f
cwoutn outn 0 10f

* loop breaks: load side minus driver side is the injected voltage
vprobe_p outp outp_x dc 0 ac {{dm_volts}}
vprobe_n outn outn_x dc 0 ac {{-dm_volts}}
iinject_p 0 outp_x dc 0 ac {{dm_amps}}
iinject_n 0 outn_x dc 0 ac {{-dm_amps}}
vprobe_cm vcmfb vcmfb_x dc 0 ac {{cm_volts}}
iinject_cm 0 vcmfb_x dc 0 ac {{cm_amps}}
.param dm_volts=0 dm_amps=0 cm_volts=0 cm_amps=0
"""

# phases of the settling transient: preset, sample, then amplify with the CMFB clocked, then frozen
TRANSIENT_PHASES = """
vrun_pst pst_src 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset + 1n} 0)
vrun_samp samp_src 0 pwl(0 {vdd} {tamp} {vdd} {tamp + 1n} 0)
vrun_pa pa_src 0 pwl(0 0 {tamp + 30n} 0 {tamp + 31n} {vdd})
vrun_clk p1_clk 0 pulse(0 {vdd} 5n 1n 1n {tclk - 4n} {2*tclk})
vrun_clk2 p2_clk 0 pulse(0 {vdd} {tclk + 5n} 1n 1n {tclk - 4n} {2*tclk})
bpst pst 0 v={v(pst_src)}
bpstb pstb 0 v={vdd - v(pst_src)}
bps ps 0 v={v(samp_src)}
bpsb psb 0 v={vdd - v(samp_src)}
bpe pe 0 v={v(samp_src)}
bpeb peb 0 v={vdd - v(samp_src)}
bpz pz 0 v={v(samp_src)}
bpzb pzb 0 v={vdd - v(samp_src)}
bpa pa 0 v={v(pa_src)}
bpab pab 0 v={vdd - v(pa_src)}
vpr pr 0 0
vprb prb 0 {vdd}
bp1 p1 0 v={time < tfreeze ? v(p1_clk) : 0}
bp1b p1b 0 v={vdd - (time < tfreeze ? v(p1_clk) : 0)}
bp2 p2 0 v={time < tfreeze ? v(p2_clk) : vdd}
bp2b p2b 0 v={vdd - (time < tfreeze ? v(p2_clk) : vdd)}
"""

# the same amplify state as constant sources, for .op and .ac
HELD_PHASES = """
vps ps 0 0
vpsb psb 0 {vdd}
vpe pe 0 0
vpeb peb 0 {vdd}
vpz pz 0 0
vpzb pzb 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}
vpa pa 0 {vdd}
vpab pab 0 0
vpst pst 0 0
vpstb pstb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
"""

# the Cf reset as it stands at the end of the sample step: pz high, pa low, p2 high
RESET_PHASES = """
vps ps 0 {vdd}
vpsb psb 0 0
vpe pe 0 {vdd}
vpeb peb 0 0
vpz pz 0 {vdd}
vpzb pzb 0 0
vpr pr 0 0
vprb prb 0 {vdd}
vpa pa 0 0
vpab pab 0 {vdd}
vpst pst 0 0
vpstb pstb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
"""


def run(folder, name, text):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(f"* ota_loop {name}\n{header}\n{cells}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout):
        raise measure.MeasureError(f"ngspice failed in {name}; see {folder / (name + '.log')}")


def circuit(video, vin, phases):
    return CIRCUIT.format(video=video, vin=vin, phases=phases)


def settle(folder, video, vin, name):
    """Final amplify values of the settling transient, and the values in the Cf reset before pa rises."""
    nodes = " ".join(f"v({node})" for node in COMPARED)
    high, low = VCM_V + LOST_V, VCM_V - LOST_V

    # A broken common-mode loop drives both outputs into a rail, where ngspice takes several
    # Newton iterations a time point, so the transient stops as soon as both outputs have left.
    control = f"""
.tran 1n {{24*tclk}} 0 5n
.control
set wr_singlescale
set wr_vecnames
stop when v(outp) > {high:g} when v(outn) > {high:g}
stop when v(outp) < {low:g} when v(outn) < {low:g}
run
wrdata {name}.txt {nodes}
.endc
"""
    run(folder, name, circuit(video, vin, TRANSIENT_PHASES) + control)
    table = measure.read_table(folder / f"{name}.txt", [f"v({node})" for node in COMPARED])
    clock = 250e-9 if video > 0.5 else 1e-6
    end = table["time"][-1]
    if end < 24 * clock * (1 - 1e-6):
        raise measure.CircuitFailure(f"both outputs were {1e3 * LOST_V:.0f} mV to one side of vcm at "
                                     f"{1e6 * end:.2f} us, so the common-mode loop does not hold them")
    final = {node: float(table[f"v({node})"][-1]) for node in COMPARED}
    before = 8 * clock - RESET_BEFORE_S
    reset = {node: float(measure.value_at(table["time"], table[f"v({node})"], before)) for node in COMPARED}
    late = table["time"] > 0.9 * table["time"][-1]
    drift = max(float(np.ptp(table[f"v({node})"][late])) for node in ("outp", "outn"))
    if drift > TOLERANCE_V:
        raise measure.CircuitFailure(f"outputs still move {1e3 * drift:.2f} mV at the end of the amplify transient")
    return final, reset


def holds(values, held=("sump", "sumn", "vcmfb_x")):
    """DC servos that put the capacitor-only nodes where the transient left them.

    Switch leakage ties the summing nodes to others through gigaohms, so a plain 1 TOhm hold from a fixed
    source leaves them far from the transient. Each servo senses through 1 TOhm into 1 F, so it is open at
    DC and gone above a microhertz, and feeds its node from a current source. The CMFB output is servoed
    on the output common mode instead of on itself: with the refresh switches frozen the common-mode loop
    is open at DC, and a nanovolt on vcmfb moves the outputs by millivolts.
    """
    lines = ["bsense_cm sense_cm 0 v={(v(outp) + v(outn))/2}"]
    for node, sensed, sign in (("sump", "sump", 1), ("sumn", "sumn", 1), ("vcmfb_x", "sense_cm", -1)):
        if node not in held:
            continue
        target = (values["outp"] + values["outn"]) / 2 if node == "vcmfb_x" else values[node]
        source, sink = (node, "0") if sign > 0 else ("0", node)
        lines += [f"rhold_{node} {sensed} servo_{node} {HOLD_OHMS}",
                  f"chold_{node} servo_{node} 0 1",
                  f"vtarget_{node} target_{node} 0 {target:.9f}",
                  f"ghold_{node} {source} {sink} servo_{node} target_{node} 1e-3"]
    return "\n".join(lines)


def operating_point(folder, video, vin, phases, held, name):
    """Operating point with the holds, checked against the transient; returns the OTA supply current."""
    nodes = " ".join(f"v({node})" for node in COMPARED)
    control = f"\n.control\nop\nprint {nodes} i(vsupply_ota)\n.endc\n"
    run(folder, name, circuit(video, vin, phases) + held + control)
    text = (folder / f"{name}.log").read_text()
    found = {}
    for node in COMPARED:
        match = re.search(rf"(?m)^v\({re.escape(node)}\)\s*=\s*(\S+)", text)
        if not match:
            raise measure.MeasureError(f"the operating point printed no v({node})")
        found[node] = float(match[1])
    current = re.search(r"(?m)^i\(vsupply_ota\)\s*=\s*(\S+)", text)
    if not current:
        raise measure.MeasureError("the operating point printed no OTA supply current")
    return found, float(current[1])


def check_shift(found, target, figure=None):
    worst = max(COMPARED, key=lambda node: abs(found[node] - target[node]))
    moved = abs(found[worst] - target[worst])
    if figure:
        print(f"{figure} = {1e3 * moved:.3f}")
    if moved > TOLERANCE_V:
        raise measure.CircuitFailure(f"the operating point moves v({worst}) by {1e3 * moved:.1f} mV from the transient")


def loop(folder, video, vin, phases, held, injection, names, tag=""):
    """Two AC runs of the double injection; returns frequency and the columns asked for."""
    results = []
    for index, (volts, amps) in enumerate(injection):
        control = f"""
.param {volts}=1 {amps}=0
.ac dec 20 1 1g
.control
set wr_singlescale
set wr_vecnames
run
wrdata ac{index}.txt {' '.join(names[index])}
.endc
"""
        if index:
            control = control.replace(f".param {volts}=1 {amps}=0", f".param {volts}=0 {amps}=1")
        control = control.replace(f"ac{index}.txt", f"ac{tag}{index}.txt")
        run(folder, f"ac{tag}_{injection[0][0]}_{index}", circuit(video, vin, phases) + held + control)
        results.append(read_complex(folder / f"ac{tag}{index}.txt", names[index]))
    return results


def read_complex(path, names):
    """wrdata writes the frequency once, then each complex vector as a real and an imaginary column."""
    lines = path.read_text().split("\n") if path.is_file() else []
    if not lines:
        raise measure.MeasureError(f"{path}: no AC data")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(names) or len(data) < 10:
        raise measure.MeasureError(f"{path}: {data.shape} is not {len(names)} complex columns")
    frequency = data[:, 0]
    return frequency, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]


def margin(name, frequency, gain):
    try:
        print(f"{name} = {measure.phase_margin(frequency, gain):.2f}")
        return True
    except measure.CircuitFailure as failure:
        print(f"{name} not measured: {failure}")
        return False


def differential(folder, video, vin, phases, held, tag):
    """Double injection at the OTA outputs; returns frequency, loop gain and the OTA's own differential gain."""
    (frequency, (vx, vy, xn, sum_p, sum_n)), (_, (current,)) = loop(
        folder, video, vin, phases, held, [("dm_volts", "dm_amps"), ("dm_volts", "dm_amps")],
        [["v(outp_x)", "v(outp)", "v(outn_x)", "v(sump)", "v(sumn)"], ["i(vprobe_p)"]], tag)
    return frequency, measure.loop_gain(vx, vy, -current), (vx - xn) / (sum_n - sum_p)


def main():
    parser = argparse.ArgumentParser(description="Loop margins and gains of the MDAC core.")
    parser.add_argument("--differential-only", action="store_true",
                        help="only the amplify settle, its operating point and the differential loop")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    video = float(os.environ.get("SIGNOFF_VIDEO", "1"))
    target, reset = settle(folder, video, SMALL_RESIDUE_V, "settle")
    amplify = holds(target)
    found, current = operating_point(folder, video, SMALL_RESIDUE_V, HELD_PHASES, amplify, "op")
    check_shift(found, target, "op_shift_mv")
    print(f"ota_current_ua = {1e6 * current:.2f}")
    print(f"out_cm_mv = {1e3 * ((target['outp'] + target['outn']) / 2 - target['vcm']):.2f}")

    # DIFFERENTIAL LOOP
    # the 1 TOhm holds load Cf below a few hertz, so the loop gains are read at 10 Hz
    frequency, loop_dm, open_loop = differential(folder, video, SMALL_RESIDUE_V, HELD_PHASES, amplify, "")
    low = int(np.searchsorted(frequency, 10.0))
    print(f"loop_gain_dm_db = {measure.gain_db(loop_dm[low]):.2f}")
    print(f"gain_db = {measure.gain_db(open_loop[0]):.2f}")
    margin("pm_dm_deg", frequency, loop_dm)
    if args.differential_only:
        return

    # COMMON-MODE LOOP
    (frequency_cm, (cx, cy)), (_, (ccurrent,)) = loop(
        folder, video, SMALL_RESIDUE_V, HELD_PHASES, amplify, [("cm_volts", "cm_amps"), ("cm_volts", "cm_amps")],
        [["v(vcmfb_x)", "v(vcmfb)"], ["i(vprobe_cm)"]])
    common = measure.loop_gain(cx, cy, -ccurrent)
    print(f"loop_gain_cm_db = {measure.gain_db(common[low]):.2f}")
    common_mode_loop = margin("pm_cm_deg", frequency_cm, common)

    # CF RESET
    # pz closes the OTA on itself, so only the CMFB output needs its servo. The clamp holds the
    # outputs at vcm through a few kOhm, so the loop gain can stay below 1 at every frequency.
    # Such a loop cannot ring, and its margin is printed as 180 deg.
    try:
        held = holds(reset, held=("vcmfb_x",))
        found, _ = operating_point(folder, video, SMALL_RESIDUE_V, RESET_PHASES, held, "op_reset")
        check_shift(found, reset)
        frequency, loop_reset, _ = differential(folder, video, SMALL_RESIDUE_V, RESET_PHASES, held, "_reset")
        peak = float(np.max(np.abs(loop_reset)))
        print(f"loop_gain_reset_peak_db = {measure.gain_db(peak):.2f}")
        if peak < 1 and np.real(loop_reset[0]) > 0:
            print("pm_reset_deg = 180.00")
        else:
            margin("pm_reset_deg", frequency, loop_reset)
    except measure.CircuitFailure as failure:
        print(f"pm_reset_deg not measured: {failure}")

    # GAIN AT FULL SWING
    # Without a working common-mode loop the swing transient only drives the outputs into a rail,
    # which takes ngspice several minutes and gives no gain.
    if not common_mode_loop:
        print("gain_swing_db not measured: the common-mode loop has no margin")
        return
    try:
        swing, _ = settle(folder, video, SWING_INPUT_V, "settle_swing")
        held = holds(swing)
        found, _ = operating_point(folder, video, SWING_INPUT_V, HELD_PHASES, held, "op_swing")
        check_shift(found, swing)
        print(f"swing_outp_v = {swing['outp']:.3f}")
        print(f"swing_outn_v = {swing['outn']:.3f}")
        _, _, open_swing = differential(folder, video, SWING_INPUT_V, HELD_PHASES, held, "_swing")
        print(f"gain_swing_db = {measure.gain_db(open_swing[0]):.2f}")
    except measure.CircuitFailure as failure:
        print(f"gain_swing_db not measured: {failure}")


if __name__ == "__main__":
    measure.run(main)
