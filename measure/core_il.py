# ------------------------------------------------------------------------------
# core_il.py   Loss and ANT return loss of a core in the TX state
# ------------------------------------------------------------------------------
from . import sparam, wrdata


def figures(net):
    """TX to ANT loss at 5.8 GHz and the lowest ANT return loss from 5 to 6 GHz."""
    return {
        "il_tx_ant_db": sparam.loss_db(net, sparam.ANT, sparam.TX, 5.8e9),
        "rl_ant_db": sparam.worst_return_loss_db(net, sparam.ANT, 5e9, 6e9),
    }


def main():
    net = sparam.network(wrdata.read(wrdata.run_folder() / "sp_tx.txt"), "sp_tx.txt")
    for name, value in figures(net).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    main()
