from measure import MeasureError
from measure.bench import edge_times, main, run_folder, supply
from measure.slots import slot_errors
from measure.waves import read_wrdata

# expected burst and band code of each data pulse, in order
BITS = [0, 1, 1, 1, 1, 1, 1, 0, 1, 1]
BANDS = [0, 0, 0, 0, 2, 2, 2, 2, 2, 2]


def figures():
    waves = read_wrdata(run_folder() / "tx.txt", ["outp", "outn", "data"])
    t = waves["time"]
    slots = edge_times(t, waves["data"], supply() / 2, True)
    if len(slots) != len(BITS):
        raise MeasureError(f"{len(slots)} data pulses found, {len(BITS)} expected")
    errors, _ = slot_errors(t, waves["outp"] - waves["outn"], slots, BITS, BANDS)
    return {"errors": errors}


if __name__ == "__main__":
    main(figures)
