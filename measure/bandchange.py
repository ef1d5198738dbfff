from measure.bench import main, run_folder
from measure.spectrum import spectrum_figures
from measure.waves import read_wrdata


def figures():
    waves = read_wrdata(run_folder() / "bandchange.txt", ["outp", "outn"])
    out = waves["outp"] - waves["outn"]
    found = spectrum_figures(waves["time"], out)
    return {"fc_ghz": found["fc_ghz"], "vpp_mv": (out.max() - out.min()) * 1e3}


if __name__ == "__main__":
    main(figures)
