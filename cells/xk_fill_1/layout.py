"""xk_fill_1 layout"""

from xorkit.layout import CellBuilder, main


def build():
    cell = CellBuilder("xk_fill_1")
    cell.sites = 1
    cell.bridge = True
    return cell


if __name__ == "__main__":
    main(build)
