import sys
from pathlib import Path

from bench_parts import environment, netlist_copy
from ngspice_session import Session, SimulationError
from settling import SettlingError
from trim import DROP, TRIM_TEMP, TRIM_VDD, TRIMMED_WINDOW, VOTES, Bench, Offset, Search, deck
from trim_search import TrimError

# INPUT COMMON MODES BELOW VDD
# The fine range puts the inputs within 16 mV of VDD, the 150 mA point 0.15 V below it and full scale 0.25 V.
DROPS = (0.004, 0.016, DROP, 0.25)
WINDOW = 60e-6               # half window about the trimmed offset
FINE_RESOLUTION = 2.5e-6     # an eighth of the 20 uV that the offset rows could lose here


def shift(offsets, reference=DROP):
    """The largest move of the trimmed offset away from its value at the reference common mode, in V."""
    if reference not in offsets or len(offsets) < 2:
        raise TrimError(f"offsets at {sorted(offsets)} V below VDD, which must hold {reference} V and one more")
    return max(abs(volts - offsets[reference]) for drop, volts in offsets.items() if drop != reference)


def main():
    settings = environment()
    folder = Path(settings["dir"])
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")
    (folder / "common_mode.sp").write_text(deck(settings, netlist))
    with Session(folder / "common_mode.sp", log=folder / "ngspice.log") as session:
        bench = Bench(session)
        session.command("save dec")
        session.command("option klu")

        # PRODUCTION TRIM AT 27 C AND 1.8 V
        search = Search(VOTES)
        trimmed = Offset(lambda: search.steps.code, 0.0, TRIMMED_WINDOW)
        bench.conditions(TRIM_VDD, TRIM_TEMP)
        bench.run(search, trimmed)
        code = search.steps.code
        print(f"trim_code = {code}")

        # TRIMMED OFFSET AT EACH COMMON MODE
        # Each offset starts from an operating point of its own, so all four carry the same small shift that
        # a decision in a running clock has against the first one after an operating point.
        offsets = {}
        for drop in DROPS:
            bench.conditions(TRIM_VDD, TRIM_TEMP, drop)
            job = Offset(code, trimmed.result(), WINDOW, FINE_RESOLUTION)
            bench.run(job)
            offsets[drop] = job.result()
    for drop in DROPS:
        print(f"offset at VDD - {drop * 1e3:g} mV: {offsets[drop] * 1e3:+.4f} mV")
    print(f"shift_mv = {shift(offsets) * 1e3:.4f}")
    print(f"decisions = {bench.decisions}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"common_mode: {error}")
