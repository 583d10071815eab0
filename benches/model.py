import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import adc_model  # noqa: E402

VREF = measure.VREF
BOLTZMANN = 1.380649e-23
DIGITS = (-5, -3, -1, 1, 3, 5)
HALF_UNIT_F = 98e-15            # 7 um x 7 um of MIM, as drawn

# RESIDUE RECORD
# Twelve mini-conversions, each a sample step and two cycles with forced digits. Every digit
# occurs twice in cycle 1, with first residues within the +-0.34 V that a working sub-ADC
# leaves. The second residues reach +-0.1 to +-0.75 V, for the compression. Larger first
# residues are left out: the Cf reset that follows them is not finished when pa rises, and
# that error belongs to a sub-ADC that has already failed.
RESIDUE_PLAN = [
    # first digit, first residue, later digits
    (-5, 0.15, (3,)),
    (-3, -0.15, (-3,)),
    (-1, -1 / 3, (-1,)),
    (-3, 1 / 3, (1,)),
    (1, 0.25, (3,)),
    (3, -0.25, (-3,)),
    (5, 1 / 30, (1,)),
    (-5, -1 / 30, (-1,)),
    (1, -0.2, (-1,)),
    (-1, 0.2, (1,)),
    (3, 0.1, (1,)),
    (5, -0.1, (-1,)),
]
CYCLES = 2

# DC inputs converted on transistors, codes 32 and 991 of convert_video
CONVERT_INPUTS = (-0.74921875, 0.74921875)

# NOISE
# Noise below the 61 Hz bin of the 4096-sample record is a slow offset over it, so the
# amplify noise is integrated from 60 Hz.
NOISE_START_HZ = {"sample": 1.0, "amplify": 60.0}
NOISE_STOP_HZ = 1e11


class Bench:
    def __init__(self):
        self.folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.seconds = {}

    def level(self, name):
        text = (ROOT / "levels" / f"{name}.spice").read_text()
        return re.sub(r"(?m)^\.include.*$", "", text)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* model {name}\n{self.header}\n{self.cells}\n{text}\n.end\n")
        start = time.time()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        self.seconds[name] = time.time() - start
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
            raise measure.MeasureError(f"ngspice failed in {name}; see {self.folder / (name + '.log')}")
        return log


# SOURCES

def pwl(points):
    """PWL text from (time, value) pairs, values as brace expressions."""
    return " ".join(f"{moment:.6e} {{{value}}}" for moment, value in points)


def steps(levels, starts, edge=1e-9):
    """PWL points of a wave that takes levels[i] from starts[i] on, with edges of the given length."""
    points = [(0.0, levels[0])]
    for level, start, before in zip(levels[1:], starts[1:], levels):
        if level != before:
            points += [(start, before), (start + edge, level)]
    return points


def residue_deck(video, netlists):
    """mdac_core with bias, clkgen and the sub-ADC load, digits forced, CYCLES cycles after each sample."""
    clock = 250e-9 if video > 0.5 else 1e-6
    logic = 1.5e-9
    begin = 4 * clock + clock / 2 + logic
    periods = 2 + 2 * CYCLES
    count = len(RESIDUE_PLAN)
    stop = begin + (count * periods + 0.25) * clock

    # SEQUENCER WORD
    # period i of a mini-conversion: 0 and 1 sample, then amp (even) and res (odd)
    word = {"samp": [], "amp": [], "res": [], "first": [], "samp_held": [], "res_held": []}
    for index in range(periods):
        word["samp"].append(index < 2)
        word["amp"].append(index >= 2 and index % 2 == 0)
        word["res"].append(index >= 3 and index % 2 == 1)
        word["first"].append(index % 2 == 0)
        word["samp_held"].append(index <= 2)
        word["res_held"].append(index == 0 or index >= 3)
    # one more sample period ends the last resample phase
    starts = [0.0] + [begin + (number * periods + index) * clock
                      for number in range(count) for index in range(periods)] + [begin + count * periods * clock]
    lines = []
    for name, pattern in word.items():
        levels = [pattern[0]] + pattern * count + [pattern[0]]
        levels = ["vdd" if high else "0" for high in levels]
        lines.append(f"v{name} {name}_src 0 pwl({pwl(steps(levels, starts))})")
        lines.append(f"r{name} {name}_src {name} 100")
    lines.append(f"vparity parity_src 0 pulse(0 {{vdd}} {clock / 2 + logic:.6e} 1n 1n {clock - 1e-9:.6e} {2 * clock:.6e})")
    lines.append("rparity parity_src parity 100")

    # INPUTS
    # each input is changed in the first amplify period, once the sample is taken
    inputs = [(residue + digit * VREF / 2) / 3 for digit, residue, _ in RESIDUE_PLAN]
    moments = [0.0] + [begin + (number * periods + 2.5) * clock for number in range(count - 1)]
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, f"vcmin + {sign * inputs[0] / 2:.7f}")]
        for moment, before, after in zip(moments[1:], inputs, inputs[1:]):
            points += [(moment, f"vcmin + {sign * before / 2:.7f}"), (moment + 20e-9, f"vcmin + {sign * after / 2:.7f}")]
        lines.append(f"vvin{side} vin{side}_src 0 pwl({pwl(points)})")
        lines.append(f"rvin{side} vin{side}_src vin{side} 500")

    # FORCED DIGITS
    # thermometer line i is high when the digit exceeds 2i - 7, n = (c + 5)/2 lines high
    digits, changes = [-5], [0.0]
    for number, (first, _, later) in enumerate(RESIDUE_PLAN):
        for cycle, digit in enumerate((first, *later), 1):
            digits.append(digit)
            changes.append(begin + (number * periods + 2 * cycle) * clock + 1e-9)
    for line in range(1, 6):
        levels = ["vdd" if digit > 2 * line - 7 else "0" for digit in digits]
        lines.append(f"vt{line} t{line}_src 0 pwl({pwl(steps(levels, changes))})")
        lines.append(f"rt{line} t{line}_src t{line} 1k")

    saved = "v(vinp) v(vinn) v(outp) v(outn) v(pa) v(samp) v(res) v(vdd)"
    text = f"""
.param vcmin=0.9
{netlists}
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
ibias_src vdd_src ibias 10u
rbias_src vdd_src ibias 10meg
vspeed speed_src 0 {{{video}*vdd}}
rspeed speed_src speed 1k
vrst rst_src 0 pwl(0 0 {2 * clock:.6e} 0 {2 * clock + 1e-9:.6e} {{vdd}})
rrst rst_src rst_n 1k
{chr(10).join(lines)}

xbias ibias speed vbn vbnc vbp vbpc vbref vdd 0 bias
xclkgen samp amp res first samp_held res_held parity speed rst_n
+ ps psb pe peb pr prb pa pab pz pzb pc p1 p1b p2 p2b pst pstb vdd 0 clkgen
xcore vinp vinn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb
+ p1 p1b p2 p2b pst pstb vbn vbnc vbp vbpc vbref vdd 0 mdac_core
* The comparators load the bus but are never strobed. pc comes after pe has fallen, so a
* decision cannot move a sampled residue, and the digits are forced anyway.
xsubadc vinp vinn outp outn refp refn vcm ps psb pr prb 0 q1 q2 q3 q4 q5 vdd 0 subadc
cwoutp outp 0 10f
cwoutn outn 0 10f

.save {saved}
* The trapezoidal rule rings on the floating plates at every switch edge, which scattered the
* cycle-2 residues by up to 6 mV at tt. Gear integration keeps them within 0.1 mV.
.options method=gear
.tran 1n {stop:.6e} 0 5n
.control
set wr_singlescale
set wr_vecnames
run
rusage time totiter traniter tranpoints
wrdata residue.txt {saved}
.endc
"""
    return text, inputs


def residue_points(path, inputs):
    """Held residues of the record: (cycle, input to the cycle, digit, residue, planned residue) for every cycle."""
    names = ["v(vinp)", "v(vinn)", "v(outp)", "v(outn)", "v(pa)", "v(samp)", "v(res)", "v(vdd)"]
    table = measure.read_table(path, names)
    moment = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    output = table["v(outp)"] - table["v(outn)"]
    samples = measure.crossings(moment, table["v(samp)"], vdd / 2, False)
    held = measure.crossings(moment, table["v(res)"], vdd / 2, False)
    amplified = measure.crossings(moment, table["v(pa)"], vdd / 2, False)
    count = len(RESIDUE_PLAN)
    if len(samples) < count or len(held) != count * CYCLES or len(amplified) != count * CYCLES:
        raise measure.MeasureError(f"{len(samples)} samples, {len(amplified)} amplify and {len(held)} resample "
                                   f"phases in the residue record, for {count} conversions of {CYCLES} cycles")
    vin = measure.value_at(moment, table["v(vinp)"] - table["v(vinn)"], samples[:count] - 1e-9)
    if np.max(np.abs(vin - np.asarray(inputs))) > 5e-3:
        raise measure.MeasureError("the sampled inputs of the residue record are not the planned ones")
    residues = measure.value_at(moment, output, held - 1e-9).reshape(count, CYCLES)
    points = []
    for number, (first, planned, later) in enumerate(RESIDUE_PLAN):
        previous = vin[number]
        for cycle, digit in enumerate((first, *later), 1):
            if cycle > 1:
                planned = 3 * planned - digit * VREF / 2
            points.append((cycle, float(previous), digit, float(residues[number, cycle - 1]), planned))
            previous = residues[number, cycle - 1]
    return points


def fit_residue(points):
    """The model's gains, offset, levels and residue curve from the residue record.

    Points whose planned residue lies within Vref/2 give the straight part, r = g_k x - L(c) - o_k
    with o_later = 0, by least squares. What the larger residues miss of it gives the curve,
    T(u) = u + a2 u^2 + a3 u^3 with u the straight part. Returns the parameters and the fit
    error of every point.
    """
    points = np.array(points, float)
    cycle, x, digit, residue, planned = points.T
    first = cycle == 1
    matrix = np.zeros((len(points), 2 + len(DIGITS) + 1))
    matrix[first, 0] = x[first]
    matrix[~first, 1] = x[~first]
    for column, value in enumerate(DIGITS, 2):
        matrix[digit == value, column] = -1
    matrix[first, -1] = -1
    # chosen by plan, so that a circuit fault cannot move a point between the parts
    small = np.abs(planned) <= VREF / 2
    if np.linalg.matrix_rank(matrix[small]) < matrix.shape[1]:
        raise measure.MeasureError("the small residues of the record do not determine the gains and levels")
    solution = np.linalg.lstsq(matrix[small], residue[small], rcond=None)[0]
    straight = matrix @ solution

    # CURVE
    large = ~small
    if np.count_nonzero(large) < 4:
        raise measure.MeasureError("the residue record holds too few large residues for the curve")
    bend = np.column_stack([straight[large] ** 2, straight[large] ** 3])
    square, cube = np.linalg.lstsq(bend, residue[large] - straight[large], rcond=None)[0]
    error = straight + square * straight ** 2 + cube * straight ** 3 - residue
    curve_u = np.linspace(-1.2, 1.2, 97)
    curve_r = curve_u + square * curve_u ** 2 + cube * curve_u ** 3
    parameters = {
        "gain": [float(solution[0]), float(solution[1])],
        "offset_v": [float(solution[-1]), 0.0],
        "levels_v": {str(value): float(level) for value, level in zip(DIGITS, solution[2:2 + len(DIGITS)])},
        "curve": {"u": curve_u.tolist(), "r": curve_r.tolist()},
    }
    return parameters, error


# THRESHOLDS
# Each comparator has its own input pair on a slow ramp across its nominal threshold, and all
# five sit on one ladder with the taps' wire loads. The input at the first high decision is
# the threshold at the corner, ladder and systematic offset included.
THRESHOLD_SPAN_V = 0.06
THRESHOLD_RAMP_S = 3e-6
STROBE_S = 50e-9
TAPS = [("tap1", "tap5"), ("tap2", "tap4"), ("vcm", "vcm"), ("tap4", "tap2"), ("tap5", "tap1")]


def threshold_deck():
    lines = []
    for index, (high, low) in enumerate(TAPS, 1):
        nominal = (index - 3) * VREF / 3
        lines += [
            f"vd{index} d{index} 0 pwl(0 {nominal - THRESHOLD_SPAN_V:.6f} {THRESHOLD_RAMP_S:.6e} {nominal + THRESHOLD_SPAN_V:.6f})",
            f"binp{index} inp{index}_src 0 v={{vcmin + v(d{index})/2}}",
            f"binn{index} inn{index}_src 0 v={{vcmin - v(d{index})/2}}",
            f"rinp{index} inp{index}_src inp{index} 1k",
            f"rinn{index} inn{index}_src inn{index} 1k",
            f"xcmp{index} inp{index} inn{index} {high} {low} clk q{index} qb{index} vdd 0 comparator",
            f"cq{index} q{index} 0 20f",
            f"cqb{index} qb{index} 0 20f",
            f"bdin{index} din{index} 0 v={{v(inp{index}) - v(inn{index})}}",
            f".meas tran threshold{index} find v(din{index}) when v(q{index})='vdd/2' rise=1 from={3 * STROBE_S:.3e}",
        ]
    saved = " ".join(f"v(din{index}) v(q{index})" for index in range(1, 6))
    return f"""
.param vcmin=0.9
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
vclk clk_src 0 pulse(0 {{vdd}} {STROBE_S / 2:.3e} 1n 1n {STROBE_S / 2 - 1e-9:.3e} {STROBE_S:.3e})
rclk clk_src clk 50
xladder refp refn tap1 tap2 vcm tap4 tap5 0 ladder
cwtap1 tap1 0 15f
cwtap2 tap2 0 15f
cwtap4 tap4 0 15f
cwtap5 tap5 0 15f
{chr(10).join(lines)}
.save {saved}
.tran 1n {THRESHOLD_RAMP_S:.6e} 0 2n
"""


def thresholds_from(log):
    """The five trip points (V) printed by the threshold deck, lowest first."""
    found = []
    for index in range(1, 6):
        match = re.search(rf"(?m)^threshold{index}\s*=\s*(\S+)", log)
        if not match:
            raise measure.MeasureError(f"the threshold deck printed no threshold{index}")
        try:
            value = float(match[1])
        except ValueError:
            raise measure.MeasureError(f"threshold{index} = {match[1]} is not a number") from None
        nominal = (index - 3) * VREF / 3
        if not math.isfinite(value) or abs(value - nominal) >= THRESHOLD_SPAN_V:
            raise measure.MeasureError(f"threshold{index} = {match[1]} lies outside its ramp")
        found.append(value)
    return found


# NOISE
# The array alone in the sampling state, with the Cs top plates reaching the summing ports
# through the PMOS half of the pa switch (pa low keeps the DAC off). The summing ports then
# carry the top-plate noise, with Cf hanging from them onto outputs held at vcm.
SAMPLE_STATE = """
vps ps 0 {vdd}
vpsb psb 0 0
vpe pe 0 {vdd}
vpeb peb 0 0
vpa pa 0 0
vpab pab 0 0
vpz pz 0 0
vpzb pzb 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vcm_src vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
xarray vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb vdd 0 mdac_array
"""

# The core held in amplify with c = +1. The nodes that touch only capacitors are put at their
# amplify values by servos that are open above a microhertz: sump sets the differential
# output to zero, sumn the summing common mode to vcm, and vcmfb the output common mode to vcm.
AMPLIFY_STATE = """
vps ps 0 0
vpsb psb 0 {vdd}
vpe pe 0 0
vpeb peb 0 {vdd}
vpa pa 0 {vdd}
vpab pab 0 0
vpz pz 0 0
vpzb pzb 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}
vpst pst 0 0
vpstb pstb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vt5 t5 0 0
xbias ibias speed vbn vbnc vbp vbpc vbref vdd 0 bias
xarray vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb vdd 0 mdac_array
xota sumn sump outp outn vcmfb vbn vbnc vbp vbpc vdd 0 ota
xcmfb outp outn vcm vbref vcmfb p1 p1b p2 p2b pst pstb vdd 0 cmfb
xladder refp refn tap1 tap2 vcm tap4 tap5 0 ladder
xmux vinp vinn outp outn ps psb pr prb cmpp cmpn vdd 0 cmp_mux
cwoutp outp 0 10f
cwoutn outn 0 10f
bsense_dm sense_dm 0 v={v(outp) - v(outn)}
bsense_sum sense_sum 0 v={(v(sump) + v(sumn))/2 - v(vcm)}
bsense_out sense_out 0 v={v(vcm) - (v(outp) + v(outn))/2}
rhold_dm sense_dm servo_dm 1e12
chold_dm servo_dm 0 1
ghold_dm 0 sump servo_dm 0 1e-3
rhold_sum sense_sum servo_sum 1e12
chold_sum servo_sum 0 1
ghold_sum sumn 0 servo_sum 0 1e-3
rhold_out sense_out servo_out 1e12
chold_out servo_out 0 1
ghold_out vcmfb 0 servo_out 0 1e-3
"""

NOISE_SUPPLIES = """
.param vcmin=0.9
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
ibias_src vdd_src ibias 10u
rbias_src vdd_src ibias 10meg
vspeed speed 0 {vdd}
vinp_src vinp_s 0 dc {vcmin} ac 1
vinn_src vinn_s 0 {vcmin}
rvinp vinp_s vinp 500
rvinn vinn_s vinn 500
"""


def noise_deck(state, output, start):
    return f"""
{NOISE_SUPPLIES}
{state}
.options sparse
.control
op
print v(outp) v(outn) v(sump) v(sumn) v(vcm)
noise v({output}) vinp_src dec 20 {start:g} {NOISE_STOP_HZ:g}
setplot noise2
print onoise_total
.endc
"""


def total_noise(log, name):
    """Integrated output noise (V rms) printed by a noise deck."""
    match = re.search(r"(?m)^onoise_total\s*=\s*(\S+)", log)
    if not match:
        raise measure.MeasureError(f"the {name} noise deck printed no onoise_total")
    try:
        value = float(match[1])
    except ValueError:
        raise measure.MeasureError(f"onoise_total = {match[1]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"the {name} noise deck gave onoise_total = {match[1]}")
    return value


def sampled_noise(volts, temperature):
    """Input-referred sampled noise (V rms, differential) from the top-plate noise of the sampling state.

    Through Cs the top-plate voltage sees only the capacitance C_top from the top plates to quiet
    nodes, so its noise is 2kT/C_top across both sides. In the real sampling state C_top loses the
    Cf that this state hangs on it, and the charge frozen when pe opens has a variance of
    kT (C_top + Cs) a side, which reaches the input through Cs. The summing-node wiring stays in
    C_top, so the estimate errs high.
    """
    thermal = boltzmann_energy(temperature)
    top = 2 * thermal / volts ** 2
    feedback = HALF_UNIT_F * adc_model.HALF_UNITS_FEEDBACK
    sample = HALF_UNIT_F * adc_model.HALF_UNITS_SAMPLE
    if top <= feedback:
        raise measure.CircuitFailure(f"the sampling noise implies {1e15 * top:.0f} fF on the top plates, less than Cf")
    return math.sqrt(2 * thermal * (top - feedback + sample)) / sample


def boltzmann_energy(temperature):
    return BOLTZMANN * (temperature + 273.15)



# TRANSISTOR CONVERSION
# The converter deck body of convert_video on the two end inputs.
def convert_deck(netlists, sequencer):
    body = (ROOT / "benches" / "convert_body.sp").read_text()
    body = re.sub(r"(?m)^\.include.*$", "", body)
    values = list(CONVERT_INPUTS) + [CONVERT_INPUTS[-1]] * (8 - len(CONVERT_INPUTS))
    inputs = " ".join(f"vin{index}={value}" for index, value in enumerate(values))
    netlists = netlists.replace("$ROOT/build/rtl/sequencer.vvp", str(sequencer))
    return f"""
.param video=1
.param nconv={len(CONVERT_INPUTS)}
.param {inputs}
{netlists}
{body}
"""


def compile_sequencer(folder):
    target = folder / "sequencer.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl" / "sequencer_cosim.sv"),
                           str(ROOT / "rtl" / "sequencer.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise measure.MeasureError(f"iverilog failed on the sequencer: {done.stderr.strip()}")
    return target


def transistor_codes(path):
    bits = [f"v(code{bit})" for bit in range(10)]
    names = ["v(vinp)", "v(vinn)", "v(xdut.xana.ps)", *bits, "v(done)", "v(vdd)"]
    table = measure.read_table(path, names)
    moment = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    codes, _ = measure.codes_at_done(moment, [table[name] for name in bits], table["v(done)"], vdd)
    samples = measure.crossings(moment, table["v(xdut.xana.ps)"], vdd / 2, False)
    count = len(CONVERT_INPUTS)
    if len(codes) != count or len(samples) < count:
        raise measure.MeasureError(f"the conversion gave {len(codes)} codes and {len(samples)} samples "
                                   f"for {count} inputs")
    vin = measure.value_at(moment, table["v(vinp)"] - table["v(vinn)"], samples[:count] - 20e-9)
    return vin, codes


# RESULTS

def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def main():
    bench = Bench()
    folder = bench.folder

    # COMPARATOR THRESHOLDS
    thresholds = thresholds_from(bench.run("thresholds", threshold_deck()))

    # NOISE ESTIMATE
    top = total_noise(bench.run("noise_sample", noise_deck(SAMPLE_STATE, "sump,sumn", NOISE_START_HZ["sample"])),
                      "sampling")
    amplify = total_noise(bench.run("noise_amplify", noise_deck(AMPLIFY_STATE, "outp,outn", NOISE_START_HZ["amplify"])),
                          "amplify")
    sample = sampled_noise(top, bench.temp)

    # RESIDUE CURVE
    text, inputs = residue_deck(1, bench.level("mdac_core") + bench.level("subadc"))
    bench.run("residue", text)
    points = residue_points(folder / "residue.txt", inputs)
    fitted, error = fit_residue(points)

    # TRANSISTOR CONVERSION
    sequencer = compile_sequencer(folder)
    netlists = "".join(bench.level(name) for name in ("adc_analog", "mdac_core", "subadc", "adc_top"))
    bench.run("convert", convert_deck(netlists, sequencer) + """
.control
rusage time totiter traniter tranpoints
.endc
""")
    vin, codes = transistor_codes(folder / "convert.txt")

    # MODEL
    parameters = adc_model.ideal_parameters()
    parameters.update(fitted)
    parameters.update({
        "thresholds_v": thresholds,
        "comparator_sigma_v": adc_model.COMPARATOR_SIGMA_V,
        "mim_sigma": adc_model.MIM_MATCHING_UM / adc_model.HALF_UNIT_UM,
        "noise_sample_v": sample,
        "noise_amplify_v": amplify,
    })
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    converter = adc_model.Converter(parameters)
    sndr, spectrum = adc_model.sine_test(converter)
    dnl, inl = adc_model.ramp_test(converter)
    model_codes = converter.convert(vin)

    # DATA FOR PLOTS
    write_csv(folder / "model_residue.csv", ["cycle", "input_v", "digit", "residue_v", "fit_error_v"],
              [(cycle, x, digit, residue, float(miss)) for (cycle, x, digit, residue, _), miss in zip(points, error)])
    write_csv(folder / "model_curve.csv", ["linear_v", "residue_v"],
              zip(fitted["curve"]["u"], fitted["curve"]["r"]))
    write_csv(folder / "model_linearity.csv", ["code", "dnl_lsb", "inl_lsb"],
              [(code, float(d), float(i)) for code, d, i in zip(range(1, adc_model.CODES - 1), dnl, inl)])
    write_csv(folder / "model_spectrum.csv", ["bin", "level_dbc"], [(index, float(level)) for index, level in enumerate(spectrum)])

    # REPORT
    print("The model's noise is an estimate: ngspice has no periodic noise analysis, so it comes from .noise "
          "of the held sampling and amplify states.")
    print("gain cycle 1 / later   " + f"{fitted['gain'][0]:.5f} / {fitted['gain'][1]:.5f}")
    print("cycle-1 offset (mV)    " + f"{1e3 * fitted['offset_v'][0]:+.3f}")
    print("DAC levels (V)         " + " ".join(f"{value:+.5f}" for value in fitted["levels_v"].values()))
    print("fit error (mV)         " + " ".join(f"{1e3 * value:+.2f}" for value in error))
    print("thresholds (mV)        " + " ".join(f"{1e3 * value:+.2f}" for value in thresholds))
    print(f"sampled noise (uV rms) {1e6 * sample:.1f}, top plates {1e6 * top:.1f}")
    print(f"amplify noise (uV rms) {1e6 * amplify:.1f}")
    print("inputs (V)             " + " ".join(f"{value:+.5f}" for value in vin))
    print("transistor codes       " + " ".join(f"{value:5d}" for value in codes))
    print("model codes            " + " ".join(f"{value:5d}" for value in model_codes))
    print("simulation seconds     " + " ".join(f"{name} {seconds:.0f}" for name, seconds in bench.seconds.items()))
    print(f"residue_fit_error_mv = {1e3 * float(np.max(np.abs(error))):.3f}")
    print(f"noise_sample_uv = {1e6 * sample:.2f}")
    print(f"noise_amplify_uv = {1e6 * amplify:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dnl_lsb = {float(np.max(np.abs(dnl))):.3f}")
    print(f"inl_lsb = {float(np.max(np.abs(inl))):.3f}")
    print(f"code_error_lsb = {int(np.max(np.abs(model_codes - codes)))}")


def run():
    """Any simulation or record that fails stops the bench with a non-zero exit and no figure."""
    try:
        main()
    except (measure.MeasureError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run()
