#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  Model parameters from block decks, model against transistors
# ---------------------------------------------------------------------------
"""Fit the real-number model at one corner and compare it with the transistors.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = 64
NOISE_CODES = (0, 32, 63)
NOISE_BAND = (1e6, 10e6)
MODEL_SOURCES = [ROOT / "model" / "kitegain_model.sv", ROOT / "model" / "tb_kitegain_model.sv"]

# Eight decks run at once, one thread each: the two 64-code decks run as
# quarters of 16 codes, each with its own hold search, so that the bench's
# longest run is a quarter as long when cores are idle, as in the planted
# fault's runs, which take the corners one after another (doc/failures.md 67).
PARALLEL_DECKS = 8
PARTS = ((0, 16), (16, 32), (32, 48), (48, 64))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def preamble(title, header, netlist):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {ROOT / 'spice' / 'routes.spice'}\n"
            f".include {ROOT / 'benches' / 'env.inc'}\n")


def channel():
    """The channel's subcircuit from spice/kitegain.spice; its blocks come from the netlist."""
    lines = (ROOT / "spice" / "kitegain.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


CODE_SOURCES = "".join(f"VD{bit} d{bit} 0 0\n" for bit in range(6))

# Working vectors live in the constant plot, made before any analysis, and
# none shares a node's name.
CODE_VECTORS = "".join(f"let b{bit} = 0\n" for bit in range(6))


def code_bits(supply):
    """Control lines that set the code pins from the vector 'code'."""
    lines = [f"  let b{bit} = (floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))*{supply}"
             for bit in range(6)]
    lines += [f"  alter vd{bit} dc = $&b{bit}" for bit in range(6)]
    return "\n".join(lines) + "\n"


def fixed_code(code, supply):
    return "".join(f"alter vd{bit} dc = {supply if code >> bit & 1 else 0}\n" for bit in range(6))


SOURCE_STEPPING = """\
.option gminsteps=-1 rshunt=1e10 noopiter
* Source stepping: the extracted channel fails its direct Newton start at
* every code (noopiter skips it), and gmin stepping takes five times as long. rshunt 10 Gohm from
* every node, the sign-off's 1 Tohm narrowed, as in the gain bench: with
* 1 Tohm some points found no solution by source stepping (doc/failures.md 59).
* The search weighs the OTA's output current where it leaves O through
* XSWB, so that only O's own 10 Gohm shunt, about 50 pA, stands against it;
* weighed at H, the shunts of H, HC, HM and O moved the settled offset by
* 0.57 uA at tt (doc/failures.md 64).
"""


# The servo integrates only while the code is held at 63 (tgc_seq's az) and
# holds its capacitor otherwise. A deck runs every code with az low and H
# driven, through RHOLD, at the level the integrator settles to at code 63:
# with az low and H driven at h, the OTA's output current, which XSWB carries
# from O to the follower's output OB, is positive (O above OB) when closing az
# would raise H. An operating point with the integrator closed has no reliable
# solution: source stepping fails, and ngspice's transient fallback ends long
# before the integrator settles (doc/failures.md 59). The level is found by a
# coarse and a fine DC sweep of VHOLD, whose later points start from their
# neighbour's solution, and interpolated between the fine sweep's two points
# on either side of the sign change (doc/failures.md 67).
HOLD_VECTORS = "".join(f"let {name} = 0\n" for name in ("hlo", "hhi", "hset", "hstep", "hk", "hn", "hsupply"))


def hold_net(servo):
    """The held level's source on the servo's hold node, open (1 Tohm) until the control closes it."""
    return f"VHOLD hold 0 dc 0\nRHOLD hold {servo}.h 1e15\n"


def first_sign_change(limit, indent):
    """Control lines: step hk up to the first point of herr at or below zero, short of limit."""
    lines = [f"while hk < {limit}", "  if herr[hk] <= 0", "    break", "  end", "  let hk = hk + 1", "end"]
    return "".join(f"{indent}{line}\n" for line in lines)


def hold_search(servo):
    """Control lines: sweep VHOLD coarse, then fine, and hold H at the sign change."""
    return f"""\
let hlo = 0.25*hsupply
let hhi = 0.75*hsupply
let hstep = hsupply/100
dc vhold $&hlo $&hhi $&hstep
let herr = v({servo}.o) - v({servo}.ob)
let hv = v(hold)
let hn = length(herr)
let hk = 1
if herr[0] <= 0
  let hk = hn
end
{first_sign_change("hn", "")}if hk >= hn
  destroy
  let hstep = hsupply/60
  dc vhold 0 $&hsupply $&hstep
  let herr = v({servo}.o) - v({servo}.ob)
  let hv = v(hold)
  let hn = length(herr)
  let hk = 1
{first_sign_change("hn", "  ")}end
let hlo = hv[hn-1]
let hhi = hv[hn-1]
if hk < hn
  let hlo = hv[hk-1]
  let hhi = hv[hk]
end
if herr[0] <= 0
  let hlo = hv[0]
  let hhi = hv[0]
end
destroy
let hset = hlo
if hhi > hlo
  let hstep = (hhi - hlo)/50
  dc vhold $&hlo $&hhi $&hstep
  let herr = v({servo}.o) - v({servo}.ob)
  let hv = v(hold)
  let hn = length(herr)
  let hk = 1
{first_sign_change("hn - 1", "  ")}  let hset = hv[hk-1] + (hv[hk] - hv[hk-1])*herr[hk-1]/(herr[hk-1] - herr[hk])
  if herr[0] <= 0
    let hset = hv[0]
  end
  destroy
end
"""


def hold_control(servo, supply):
    """Control lines: find the servo's settled level at code 63 and hold H there, az low."""
    return fixed_code(63, supply) + f"""alter vaz dc = 0
alter rhold = 1
let hsupply = {supply}
""" + hold_search(servo) + """alter vhold dc = $&hset
echo "servo_hold_v = $&hset"
"""


def x_deck(header, netlist, supply, codes=(0, CODES), table="x.txt"):
    """x(c) at S over codes [first, last): the core's feedback copy of I3N - I3P over twice the test current at IS1."""
    return preamble("model x: multiplier gain x at the 64 codes, read at S", header, netlist) + f"""\
xbias vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xcore vdd 0 is1 s i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 s vs outp outn routes
* an rgc of its own drives VS and the 2 IB into OUTN, as in the channel
xrgc  vdd 0 sr sr vs vbn vbtp cm outn pwrdn rgc
* IB into IS1 from six PMOS units, as the rgc's half copy, test current beside it
XFEED is1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 m=1
IFEED vdd is1 dc 0 ac 1
* S held at VS
ESH sh 0 vs 0 1
VSH s sh 0
{CODE_SOURCES}{hold_net("xservo")}
{SOURCE_STEPPING}
.control
set num_threads=1
let code = {codes[0]}
let xc = 0
{CODE_VECTORS}{HOLD_VECTORS}{hold_control("xservo", supply)}echo "code x" > {table}
while code < {codes[1]}
{code_bits(supply)}  ac lin 1 100k 100k
  let xc = -real(i(vsh))/2
  echo "$&code $&xc" >> {table}
  destroy
  let code = code + 1
end
.endc
.end
"""


def loop_deck(header, netlist, supply):
    """T = i_ret/i_s and g = iout/i_s at codes 0 and 63, and |T| over frequency at 63."""
    return preamble("model loop: return ratio and output split at codes 0 and 63", header, netlist) + f"""\
xbias vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc  vdd 0 sig sig vs vbn vbtp is1 outn pwrdn rgc
xcore vdd 0 is1 fb i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 fb vs outp outn routes
VRET fb sig 0
IIN vs src dc 0 ac 1
{CODE_SOURCES}{hold_net("xservo")}
{SOURCE_STEPPING}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tc0 = 0
let gc0 = 0
let tc63 = 0
let gc63 = 0
{HOLD_VECTORS}{hold_control("xservo", supply)}{fixed_code(0, supply)}ac dec 40 100k 4g
let t = i(vret)/(i(viin) + i(vret))
let g = ((i(vop) - i(von))/2)/(i(viin) + i(vret))
let tc0 = real(t[0])
let gc0 = real(g[0])
destroy
{fixed_code(63, supply)}ac dec 40 100k 4g
let t = i(vret)/(i(viin) + i(vret))
let g = ((i(vop) - i(von))/2)/(i(viin) + i(vret))
let tc63 = real(t[0])
let gc63 = real(g[0])
let tre = real(t)
let tim = imag(t)
wrdata rolloff.txt tre tim
echo "code t g" > loop.txt
echo "0 $&tc0 $&gc0" >> loop.txt
echo "63 $&tc63 $&gc63" >> loop.txt
.endc
.end
"""


def noise_deck(header, netlist, supply):
    """Input-referred noise density at codes 0, 32 and 63 (.noise estimate)."""
    text = preamble("model noise: input-referred current noise at codes 0, 32 and 63", header, netlist)
    text += channel() + f"""\
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 1
{CODE_SOURCES}{hold_net("xdut.xservo")}
{SOURCE_STEPPING}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{HOLD_VECTORS}{hold_control("xdut.xservo", supply)}"""
    # each noise analysis makes a spectrum plot and then an integral plot
    for code in NOISE_CODES:
        text += fixed_code(code, supply)
        text += f"noise v(lp,ln) iin dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
    for index, code in enumerate(NOISE_CODES):
        text += f"setplot noise{2 * index + 1}\n"
        text += "let density = inoise_spectrum\n"
        text += f"wrdata noise_c{code}.txt density\n"
    return text + ".endc\n.end\n"


def gain_deck(header, netlist, supply, codes=(0, CODES), table="gain.txt"):
    """AC gain of the channel at 100 kHz over codes [first, last), as the gain bench."""
    text = preamble("model gain: channel gain at 100 kHz over the 64 codes", header, netlist)
    return text + channel() + f"""\
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 1
{CODE_SOURCES}{hold_net("xdut.xservo")}
{SOURCE_STEPPING}
.control
set num_threads=1
let code = {codes[0]}
let gc = 0
{CODE_VECTORS}{HOLD_VECTORS}{hold_control("xdut.xservo", supply)}echo "code gain" > {table}
while code < {codes[1]}
{code_bits(supply)}  ac lin 1 100k 100k
  let gc = mag((i(vop) - i(von))/2)/mag(i(viin))
  echo "$&code $&gc" >> {table}
  destroy
  let code = code + 1
end
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def log_errors(text):
    """Lines of an ngspice log that void its run."""
    bad = re.compile(r"error|fatal|aborted|singular matrix|timestep too small|no convergence", re.I)
    return [line.strip() for line in text.splitlines() if bad.search(line)]


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    errors = log_errors(content)
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {done.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({first}); see {log}")


def run_decks(decks, folder):
    """Run the named decks side by side, PARALLEL_DECKS at a time; after all end, fail if any failed."""
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        runs = [pool.submit(run_deck, name, text, folder) for name, text in decks.items()]
    failures = [str(run.exception()) for run in runs if run.exception() is not None]
    if failures:
        raise MeasureError(f"{len(failures)} of {len(decks)} decks failed: " + "; ".join(failures))


def run_model(folder):
    """Compile the model and its testbench, run it on folder/model.tab, return its figures by code."""
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model stopped: {(done.stdout + done.stderr).strip()[-300:]}")
    return model_figures(done.stdout)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def model_figures(text):
    """Columns gain_db, bw_hz and noise_pa by code from the testbench's table, codes 0..63 each once."""
    names = ["gain_db", "bw_hz", "noise_pa"]
    lines = [line.split() for line in text.splitlines()]
    try:
        start = next(index for index, words in enumerate(lines) if words == ["code", *names])
    except StopIteration:
        raise MeasureError("the model printed no 'code gain_db bw_hz noise_pa' table") from None
    rows = {}
    for words in lines[start + 1:start + 1 + CODES]:
        try:
            code, values = int(words[0]), [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"the model's table holds a garbled line: {' '.join(words)[:60]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)) \
                or code in rows or not 0 <= code < CODES:
            raise MeasureError(f"the model's table holds a bad line: {' '.join(words)[:60]}")
        rows[code] = values
    if sorted(rows) != list(range(CODES)):
        raise MeasureError(f"the model's table holds {len(rows)} codes, not 0..{CODES - 1}")
    return {name: [rows[code][index] for code in range(CODES)] for index, name in enumerate(names)}


def by_code(table, name):
    """A column of a 64-code table, ordered by code, every code once."""
    codes = measure.column(table, "code")
    values = measure.column(table, name)
    found = {}
    for code, value in zip(codes, values):
        if code != int(code) or not 0 <= code < CODES or int(code) in found:
            raise MeasureError(f"{table[0]}: code {code:g} is out of range or repeated")
        found[int(code)] = value
    if sorted(found) != list(range(CODES)):
        raise MeasureError(f"{table[0]}: {len(found)} codes, not 0..{CODES - 1}")
    return [found[code] for code in range(CODES)]


def loop_scale(x_values, loop_gains):
    """k of T = k x, by least squares through the origin."""
    if len(x_values) != len(loop_gains) or not x_values:
        raise MeasureError("x and T must be given at the same codes")
    norm = sum(value * value for value in x_values)
    if norm == 0:
        raise MeasureError("x is zero at every code given")
    scale = sum(x * t for x, t in zip(x_values, loop_gains)) / norm
    if scale <= 0:
        raise MeasureError(f"T = k x gives k = {scale:.3g}: the loop's sign is against the multiplier's")
    return scale


def fall_3db(frequencies, magnitudes):
    """Frequency where a magnitude first falls 3 dB under its value at the first point, log-interpolated."""
    if len(frequencies) < 2 or len(frequencies) != len(magnitudes):
        raise MeasureError("a roll-off needs at least two points")
    if magnitudes[0] <= 0:
        raise MeasureError("the magnitude is zero at the first point")
    level = magnitudes[0] / math.sqrt(2)
    for index in range(1, len(frequencies)):
        if magnitudes[index] <= level:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            m0, m1 = magnitudes[index - 1], magnitudes[index]
            return math.exp(f0 + (f1 - f0) * (m0 - level) / (m0 - m1))
    raise MeasureError(f"the magnitude stays above 3 dB under its first value up to {frequencies[-1]:g} Hz")


def closed_gains(loop_gains, ff_is, ff_fb):
    """|G| = |(a + b T)/(1 - T)| at each complex T."""
    return [abs((ff_is + ff_fb * t) / (1 - t)) for t in loop_gains]


def loop_pole(frequencies, loop_gains, ff_is, ff_fb):
    """Pole p of the single-pole loop whose p (1 - T) is the closed channel's bandwidth at this code.

    The channel's bandwidth is read from the measured complex T(f) through
    G = (a + b T)/(1 - T), and T at the first point stands for its DC value.
    """
    low = loop_gains[0].real if loop_gains else 0.0
    if not 0 < low < 1:
        raise MeasureError(f"the loop gain at the first point is {low:.3g}; the pole is read where 0 < T < 1")
    return fall_3db(frequencies, closed_gains(loop_gains, ff_is, ff_fb)) / (1 - low)


def largest_difference(first, second):
    """Largest |first - second| over the codes."""
    if len(first) != len(second) or not first:
        raise MeasureError(f"{len(first)} values against {len(second)}")
    return max(abs(a - b) for a, b in zip(first, second))


def table_text(x_values, scale, ff_is, ff_fb, pole_hz, noise_pa, corner):
    lines = [f"# model.tab  written by tools/model_bench.py at corner {corner}",
             "# x at each code, loop gain per unit x, output split, loop pole, noise in pA/rtHz"]
    lines += [f"x {code} {value:.9e}" for code, value in enumerate(x_values)]
    lines += [f"k {scale:.9e}", f"a {ff_is:.9e}", f"b {ff_fb:.9e}", f"pole_hz {pole_hz:.9e}"]
    lines += [f"noise {code} {noise_pa[code]:.9e}" for code in NOISE_CODES]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ["SIGNOFF_VDD"])
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply


def join_tables(parts, target):
    """One table from parts with the same header line, rows in the parts' order."""
    lines = []
    for part in parts:
        text = part.read_text().splitlines() if part.exists() else []
        if not text:
            raise MeasureError(f"{part}: missing or empty")
        if lines and text[0].split() != lines[0].split():
            raise MeasureError(f"{part}: header {text[0]!r}, not {lines[0]!r}")
        lines += text[1:] if lines else text
    target.write_text("\n".join(lines) + "\n")


def read_x(folder):
    x_values = by_code(measure.read_table(folder / "x.txt"), "x")
    measure.show("x_c0", x_values[0])
    measure.show("x_c63", x_values[-1])
    return x_values


def bench(x_only):
    folder, header, netlist, supply = environment()

    # The parts of the two 64-code decks go first: they take most of the run.
    decks = {f"x{first}": x_deck(header, netlist, supply, (first, last), f"x{first}.txt") for first, last in PARTS}
    if not x_only:
        decks |= {f"gain{first}": gain_deck(header, netlist, supply, (first, last), f"gain{first}.txt")
                  for first, last in PARTS}
        decks["loop"] = loop_deck(header, netlist, supply)
        decks["noise"] = noise_deck(header, netlist, supply)
    run_decks(decks, folder)
    join_tables([folder / f"x{first}.txt" for first, _ in PARTS], folder / "x.txt")
    if not x_only:
        join_tables([folder / f"gain{first}.txt" for first, _ in PARTS], folder / "gain.txt")
    x_values = read_x(folder)
    if x_only:
        return

    # loop: k, split and pole
    loop = measure.read_table(folder / "loop.txt")
    codes, loop_gains = measure.column(loop, "code"), measure.column(loop, "t")
    if codes != [0, 63]:
        raise MeasureError(f"{folder / 'loop.txt'}: codes {codes}, not 0 and 63")
    split = measure.copy_match(loop_gains, measure.column(loop, "g"))
    scale = loop_scale([x_values[0], x_values[63]], loop_gains)
    rolloff = measure.read_table(folder / "rolloff.txt")
    frequencies = measure.scale(rolloff)
    loop_63 = [complex(re, im) for re, im in zip(measure.column(rolloff, "tre"), measure.column(rolloff, "tim"))]
    pole_hz = loop_pole(frequencies, loop_63, split["ff_is_ratio"], split["ff_fb_ratio"])
    measure.show("t_3db_mhz", fall_3db(frequencies, [abs(t) for t in loop_63]) / 1e6)
    measure.show("t_c0", loop_gains[0])
    measure.show("t_c63", loop_gains[1])
    measure.show("k", scale)
    measure.show("a", split["ff_is_ratio"])
    measure.show("b", split["ff_fb_ratio"])
    measure.show("pole_mhz", pole_hz / 1e6)

    # noise
    noise_pa = {}
    for code in NOISE_CODES:
        table = measure.read_table(folder / f"noise_c{code}.txt")
        noise_pa[code] = 1e12 * measure.noise_average(measure.scale(table), measure.column(table, "density"),
                                                      *NOISE_BAND)
        measure.show(f"noise_c{code}_pa", noise_pa[code])

    # model
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    text = table_text(x_values, scale, split["ff_is_ratio"], split["ff_fb_ratio"], pole_hz, noise_pa, corner)
    (folder / "model.tab").write_text(text)
    model = run_model(folder)
    model_db = model["gain_db"]

    # transistors
    transistor_db = [measure.db(value) for value in by_code(measure.read_table(folder / "gain.txt"), "gain")]

    line = measure.gain_figures(list(range(CODES)), model_db)
    measure.show("range_db", line["range_db"])
    measure.show("transistor_range_db", max(transistor_db) - min(transistor_db))
    measure.show("bw_c63_mhz", model["bw_hz"][63] / 1e6)
    measure.show("agree_db", largest_difference(model_db, transistor_db))
    measure.show("line_dev_db", line["line_dev_db"])


def main(argv=None):
    top = argparse.ArgumentParser(prog="model_bench.py", description=__doc__.split("\n")[0])
    top.add_argument("--x-only", action="store_true", help="measure x(c) alone, for mismatch runs")
    args = top.parse_args(argv)
    try:
        bench(args.x_only)
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
