import os
import re
from pathlib import Path

from measure import MeasureError

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
SUPPLY_STEP = 0.1

# The fit burst comes first, so it starts from idle as the transmitter's burst does. The long top
# goes last, with the supply back at its value, because a burst moves the next one's peak by about
# 1% even 400 ns later.
FIT_BURST = 1.5e-6
OPEN_BURST = 1.54e-6
STEPPED_BURST = 1.94e-6
TOP_BURST = 2.34e-6
BURSTS = (FIT_BURST, OPEN_BURST, STEPPED_BURST, TOP_BURST)
STEP_UP = 1.565e-6
STEP_DOWN = 1.96e-6
SW1_HELD = 10e-9
TOP_HELD = 10e-9

# the core's load in both block decks, as in core_tb
LOAD = """\
* coil, pads, and the buffer with its antenna
xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f
xbuf lp ln buf_en ibuf outp outn vdd 0 buf
rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f
"""

FIT = """\
.include {root}/cells/coil.spice

.param t_en=10n t_up={step_up} t_down={step_down} vstep={step}
.param s0lev={{band < 2 ? vdd : 0}} s1lev={{band < 1 ? vdd : 0}}

* supply up by vstep for the stepped burst alone
vsup vsrc 0 pwl(0 {{vdd}} {{t_up}} {{vdd}} {{t_up+20n}} {{vdd+vstep}} {{t_down}} {{vdd+vstep}} {{t_down+20n}} {{vdd}})
rsup vsrc vdd 1

* bias, enabled early so it has settled by the first burst
ven en_in 0 pulse(0 {{vdd}} {{t_en}} 100p 100p 1 2)
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en iref ibuf ilvl idly vdd 0 bias
xidly idly idly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drives as drv made them in the transmitter run: the first burst as recorded, the second
* with SW1 held open through the decay, the third as the first at the stepped supply, the last with
* its tail held on, so the tank settles at the top current's own limit
{drives}
vs0 s0in 0 {{s0lev}}
vs1 s1in 0 {{s1lev}}
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

xcore lp ln a ab b bb s0 s1 iref ilvl lvl vdd 0 core

{load}
.option reltol=1e-4 trtol=1
.save v(lp) v(ln) v(outp) v(outn) v(a) v(b) v(lvl)
.tran 1p {stop:.6e} {start:.6e} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fit.txt v(lp) v(ln) v(outp) v(outn) v(a) v(b) v(lvl)
.endc
"""

PULSE_DECK = "benches/pulse.sp"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)

DRIVES = ("a", "ab", "b", "bb", "buf_en")

# appended to the pulse bench's own deck, which writes only what its measure reads
TRANSMITTER_SAVE = """\
.save v(outp) v(outn) v(xdut.a) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata transmitter.txt v(outp) v(outn) v(xdut.a) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)
.endc
"""

# The references are ideal, because an operating point of the bias can settle in its zero-current state.
# Sparse is named, because .noise goes wrong under KLU.
NOISE = """\
.include {root}/cells/coil.spice

.param s0lev={{band < 2 ? vdd : 0}} s1lev={{band < 1 ? vdd : 0}}

* idle core, SW1 on, tail and header off, buffer off
vsup vdd 0 {{vdd}}
va a 0 {{vdd}}
vab ab 0 0
vb b 0 0
vbb bb 0 {{vdd}}
vbe buf_en 0 0
vs0 s0 0 {{s0lev}}
vs1 s1 0 {{s1lev}}
iref vdd iref 20u
ilvl vdd ilvl 4u
ibuf vdd ibuf 10u
xcore lp ln a ab b bb s0 s1 iref ilvl lvl vdd 0 core
{load}iprobe lp ln dc 0 ac 1

* a poly resistor alone across 1 pF must give kT/C, or the kit leaves its noise out
xpoly poly 0 0 sky130_fd_pr__res_high_po w=2 l=1.2
cpoly poly 0 1p
ipoly 0 poly dc 0 ac 1

.option sparse
.control
noise v(lp,ln) iprobe dec 400 0.96g 10.6g
echo "tank_noise_v = $&onoise_total"
noise v(poly) ipoly dec 20 1k 1t
echo "poly_noise_v = $&onoise_total"
.endc
"""


def included(body):
    """the body with the text of every file it includes, one level down"""
    texts = [body]
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(2))
            if not path.is_file():
                raise MeasureError(f"{path}: included by a deck, but missing")
            texts.append(path.read_text())
    return "\n".join(texts)


def kit_cells(bodies):
    """the kit's standard-cell subcircuits that the decks instantiate"""
    names = sorted(set(KIT_CELL.findall("\n".join(included(body) for body in bodies))))
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise MeasureError(f"{library}: the kit's standard-cell netlist is missing")
    text = library.read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise MeasureError(f"{library}: no subcircuit {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def deck(title, header, netlist, kit, body):
    # the corner's parameters again at the end, because a deck's own defaults would win otherwise
    parameters = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        body,
        *parameters,
        ".end",
        "",
    ])


def fit_body(root, drives):
    """drives holds a pwl source for each of DRIVES, built around BURSTS"""
    return FIT.format(root=root, load=LOAD, step=SUPPLY_STEP, step_up=STEP_UP,
                      step_down=STEP_DOWN, drives="\n".join(drives),
                      start=BURSTS[0] - 2e-9, stop=BURSTS[-1] + TOP_HELD + 15e-9)


def transmitter_body(root):
    """the pulse bench's deck, its includes made absolute, with the switch drives written as well"""
    source = Path(root) / PULSE_DECK
    if not source.is_file():
        raise MeasureError(f"{source}: the pulse bench's deck is missing")
    lines = source.read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{source}: the deck does not end with .end")

    body = []
    for line in lines[:-1]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str(Path(root) / match.group(2))
        body.append(line)
    return "\n".join(body) + "\n" + TRANSMITTER_SAVE


def noise_body(root):
    return NOISE.format(root=root, load=LOAD)
