from measure import MeasureError
from measure.bench import main, run_folder
from measure.energy import energy_per_pulse_pj
from measure.waves import read_wrdata

FIRST = 2e-6
PERIOD = 100e-9
BLOCKS = ("drv", "bias", "core", "buf")
# the four ammeters carry all of the source's current, so their energies add up to its own
BALANCE = 0.01


def figures():
    names = ["vdd", "i(vsup)"] + [f"i(vm_{block})" for block in BLOCKS]
    waves = read_wrdata(run_folder() / "energy.txt", names)
    t, vdd = waves["time"], waves["vdd"]
    start = FIRST - 10e-9

    found = {"epp_pj": energy_per_pulse_pj(t, -waves["i(vsup)"], vdd, start, 10, PERIOD)}
    for block in BLOCKS:
        found[f"epp_{block}_pj"] = energy_per_pulse_pj(t, waves[f"i(vm_{block})"], vdd, start, 10, PERIOD)
    blocks = sum(found[f"epp_{block}_pj"] for block in BLOCKS)
    if abs(blocks - found["epp_pj"]) > BALANCE * found["epp_pj"]:
        raise MeasureError(f"the blocks take {blocks:.4g} pJ a pulse and the source gives {found['epp_pj']:.4g} pJ, "
                           "so an ammeter is missing or wired the wrong way")
    return found


if __name__ == "__main__":
    main(figures)
