"""Empty cells for deck tests"""

# the oscillator runs' cells with their ports, and the kit inverter that loads them
OSCILLATOR_CELLS = (
    ("rq_bias", "VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP".split()),
    ("rq_lpf", ["VCTRL", "VC1", "VSS"]),
    ("rq_qvco", "VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT".split()),
    ("rq_amp", "VDD VSS IP IN QP QN CK EN AMPHI VB_BUF VAMP NB_CML".split()),
    ("rq_buf", "VDD VSS INP INN OUT VB_BUF NB_CML".split()),
    ("rq_div2", "VDD VSS INP INN OUT VB_DIV NB_CML".split()),
    ("rq_divdummy", "VDD VSS INP INN VB_DIV NB_CML".split()),
    ("rq_coil", ["A", "B", "CT"]),
    ("sky130_fd_sc_hd__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
)
FLIP_FLOP = ("sky130_fd_sc_hd__dfrtp_1", ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])


def empty_cells(cells=OSCILLATOR_CELLS):
    """A netlist of empty subcircuits with these ports."""
    return "".join(f".subckt {cell} {' '.join(ports)}\n.ends\n" for cell, ports in cells)
