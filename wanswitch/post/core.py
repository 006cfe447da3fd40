from . import PostError, emit, note, run_folder
from .. import sparams
from ..raw import RawError

FIGURES = ("iso_db",)


def main(args):
    if args:
        raise PostError("usage: python -m wanswitch.post core")
    folder = run_folder()
    worst = {}
    try:
        for mode in sparams.THROWS:
            net = sparams.network(folder / f"core_{mode}.raw")
            worst[mode] = sparams.band_figures(net, mode)["iso_db"]
    except (RawError, sparams.PortError) as error:
        raise PostError(str(error)) from error

    for mode, value in worst.items():
        note(f"{mode} mode: isolation {value:.2f} dB")
    emit("iso_db", min(worst.values()))
    return 0
