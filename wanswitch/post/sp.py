from . import PostError, emit, run_folder
from .. import sparams
from ..raw import RawError

# s22_db is the on throw's own port match (TX in sp_tx, RX in sp_rx) and has no row
FIGURES = ("il_db", "iso_db", "s11_db", "s22_db")


def main(args):
    if len(args) != 1 or args[0] not in sparams.THROWS:
        raise PostError("usage: python -m wanswitch.post sp tx|rx")
    mode = args[0]
    folder = run_folder()
    try:
        net = sparams.network(folder / f"sp_{mode}.raw")
        figures = sparams.band_figures(net, mode)
    except (RawError, sparams.PortError) as error:
        raise PostError(str(error)) from error

    # the network goes beside the raw file for the spot table of make sp
    net.write_touchstone(str(folder / f"sp_{mode}"))
    for name in FIGURES:
        emit(name, figures[name])
    return 0
