import numpy as np

from measure import MeasureError
from measure.bench import main, run_folder, single_edge, supply
from measure.envelope import envelope, rise_fall
from measure.spectrum import spectrum_figures
from measure.waves import read_wrdata


def figures():
    waves = read_wrdata(run_folder() / "pulse.txt", ["outp", "outn", "lp", "ln", "xdut.b"])
    t = waves["time"]
    out = waves["outp"] - waves["outn"]
    tank = waves["lp"] - waves["ln"]
    half = supply() / 2

    # antenna
    found = spectrum_figures(t, out)
    tu, env = envelope(t, out)
    _, _, ratio = rise_fall(tu, env)

    # tank, for review
    tail_on = single_edge(t, waves["xdut.b"], half, True, "sw2 drive")
    tail_off = single_edge(t, waves["xdut.b"], half, False, "sw2 drive")
    tu, tank_env = envelope(t, tank)
    env_gate = np.interp(tail_off, tu, tank_env) / tank_env.max()

    common = (waves["lp"] + waves["ln"]) / 2
    late = (t > tail_off - 0.5e-9) & (t < tail_off)
    if not late.any():
        raise MeasureError("no samples in the last 0.5 ns of the tail pulse")
    cm_err = np.interp(tail_on + 0.1e-9, t, common) - common[late].mean()

    return {
        "fc_ghz": found["fc_ghz"],
        "bw_mhz": found["bw_mhz"],
        "flo_ghz": found["flo_ghz"],
        "sls_db": found["sls_db"],
        "rise_fall": ratio,
        "vpp_mv": (out.max() - out.min()) * 1e3,
        "tank_vpp_mv": (tank.max() - tank.min()) * 1e3,
        "env_gate": env_gate,
        "cm_err_mv": abs(cm_err) * 1e3,
    }


if __name__ == "__main__":
    main(figures)
