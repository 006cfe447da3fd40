from . import PostError, emit, note, run_folder
from ..raw import RawError, read
from ..tones import FitError, fit, worst_sideband_dbc

FIGURES = ("sideband_vdd33_dbc", "sideband_vdd12_dbc")
CARRIER = 2.441e9
RIPPLE = 10e6
WINDOW = (50e-9, 150e-9)
FLOOR_DBC = -80.0


def sideband(path):
    """The larger ripple sideband at ANT relative to the carrier, in dBc."""
    raw = read(path)
    tones = [CARRIER, 2 * CARRIER, 3 * CARRIER, CARRIER - RIPPLE, CARRIER + RIPPLE, RIPPLE]
    _, amplitudes, _ = fit(raw.real("time"), raw.real("v(ant)"), tones, *WINDOW)
    return worst_sideband_dbc(amplitudes, CARRIER, CARRIER - RIPPLE, CARRIER + RIPPLE)


def main(args):
    if args:
        raise PostError("usage: python -m wanswitch.post ripple")
    folder = run_folder()
    try:
        floor = sideband(folder / "ripple_floor.raw")
        note(f"floor without ripple {floor:.1f} dBc")
        if not floor < FLOOR_DBC:
            raise PostError(f"the floor without ripple is {floor:.1f} dBc, not below {FLOOR_DBC:.0f} dBc, "
                            "so the run cannot resolve the ripple sidebands")
        figures = {name: sideband(folder / f"ripple_{name.split('_')[1]}.raw") for name in FIGURES}
    except (RawError, FitError) as error:
        raise PostError(str(error)) from error
    for name in FIGURES:
        emit(name, figures[name])
    return 0
