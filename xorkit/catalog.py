"""Cells of the library and their ports"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellInfo:
    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)  # output -> Verilog expression
    physical: bool = False
    levels: dict = field(default_factory=dict)  # output -> (highest 0, lowest 1) in V or "vdd - 0.1"
    max_capacitance: dict = field(default_factory=dict)  # output -> pF, one of the grid's loads
    driven_from: dict = field(default_factory=dict)  # output -> the output whose node drives it
    pass_driven: tuple = ()  # outputs that pass devices connect to input pins

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, "VDD", "VSS"]


CELLS = {
    "xk_fill_1": CellInfo("xk_fill_1", physical=True),
    "xk_inv_4": CellInfo("xk_inv_4", ["A"], ["Y"], {"Y": "~A"}),
    "xk_xorxnor2_kim22_1": CellInfo("xk_xorxnor2_kim22_1", ["A", "B"], ["X", "XN"],
                                    {"X": "A ^ B", "XN": "~(A ^ B)"},
                                    max_capacitance={"X": 0.0234}, driven_from={"XN": "X"},
                                    pass_driven=("X",)),
    "xk_xor2_1": CellInfo("xk_xor2_1", ["A", "B"], ["X"], {"X": "A ^ B"}),
    "xk_xorxnor2_kk14_1": CellInfo("xk_xorxnor2_kk14_1", ["A", "B"], ["X", "XN"],
                                   {"X": "A ^ B", "XN": "~(A ^ B)"},
                                   max_capacitance={"X": 0.0234}, driven_from={"XN": "X"},
                                   pass_driven=("X",), levels={"X": ("vdd * 0.1", "vdd - 0.55")}),
    "xk_xorxnor2_kn17_1": CellInfo("xk_xorxnor2_kn17_1", ["A", "B"], ["X", "XN"],
                                   {"X": "A ^ B", "XN": "~(A ^ B)"},
                                   max_capacitance={"XN": 0.0234}, driven_from={"X": "XN"},
                                   pass_driven=("XN",)),
    "xk_xorxnor2_kim19_1": CellInfo("xk_xorxnor2_kim19_1", ["A", "B"], ["X", "XN"],
                                    {"X": "A ^ B", "XN": "~(A ^ B)"},
                                    max_capacitance={"X": 0.0234}, driven_from={"XN": "X"}),
    "xk_xor2tg_1": CellInfo("xk_xor2tg_1", ["A", "B"], ["X"], {"X": "A ^ B"},
                            max_capacitance={"X": 0.0234}, pass_driven=("X",)),
    "xk_buf_4": CellInfo("xk_buf_4", ["A"], ["X"], {"X": "A"}),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name} is not an xorkit cell")
    return CELLS[name]
