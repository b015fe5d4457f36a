"""Write the 6x6 multiplier's netlists: the tree of our cells, and the same tree of kit cells for reference.

The partial products are reduced to two rows by 4-2 compressors, with full adders where a column has
fewer bits, and a ripple-carry adder adds the two rows. Our netlist draws each 4-2 compressor as a
CMPR42_1, the reference as two full adders in a chain.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
BITS = 6


@dataclass
class Cells:
    """How one netlist draws the adders: the cell names and their pins."""
    module: str
    xor: str           # (A, B) -> X
    mux: str           # S ? A1 : A0 -> X
    majority: str      # (A, B, C) -> X, or "" to build the carry from a multiplexer
    compressor: str    # (X1, X2, X3, X4, CIN) -> (SUM, CARRY, COUT), or "" for two full adders
    xor_extra: str = ""


OURS = Cells("mult6x6", "XX2_1", "MUX2T_1", "MAJ3_1", "CMPR42_1", xor_extra=", .XN()")
KIT = Cells("mult6x6_kit", "sg13g2_xor2_1", "sg13g2_mux2_1", "", "")


@dataclass
class Netlist:
    cells: Cells
    wires: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    count: dict = field(default_factory=dict)

    def wire(self, stem):
        self.count[stem] = self.count.get(stem, 0) + 1
        name = f"{stem}{self.count[stem]}"
        self.wires.append(name)
        return name

    def instance(self, cell, pins):
        self.count["u"] = self.count.get("u", 0) + 1
        connections = ", ".join(f".{pin}({net})" for pin, net in pins)
        extra = self.cells.xor_extra if cell == self.cells.xor else ""
        self.lines.append(f"  {cell} u{self.count['u']} ({connections}{extra});")

    def xor(self, a, b):
        out = self.wire("x")
        self.instance(self.cells.xor, [("A", a), ("B", b), ("X", out)])
        return out

    def mux(self, select, low, high):
        out = self.wire("m")
        self.instance(self.cells.mux, [("A0", low), ("A1", high), ("S", select), ("X", out)])
        return out

    def full_adder(self, a, b, c, majority=False):
        """(sum, carry); the carry is a majority cell where asked and drawn, else a multiplexer on a ^ b."""
        half = self.xor(a, b)
        total = self.xor(half, c)
        if majority and self.cells.majority:
            carry = self.wire("c")
            self.instance(self.cells.majority, [("A", a), ("B", b), ("C", c), ("X", carry)])
        else:
            carry = self.mux(half, a, c)
        return total, carry

    def half_adder(self, a, b):
        carry = self.wire("h")
        self.lines.append(f"  assign {carry} = {a} & {b};")
        return self.xor(a, b), carry

    def compressor(self, x1, x2, x3, x4, carry_in):
        """A 4-2 compressor: (sum, carry) in weight 1 and 2, cout in weight 2.

        Where the netlist has no compressor cell, it is two full adders, the first one's carry as
        cout, which then never depends on carry_in.
        """
        if self.cells.compressor:
            total, carry, cout = self.wire("s"), self.wire("k"), self.wire("o")
            self.instance(self.cells.compressor, [("X1", x1), ("X2", x2), ("X3", x3), ("X4", x4), ("CIN", carry_in),
                                                  ("SUM", total), ("CARRY", carry), ("COUT", cout)])
            return total, carry, cout
        first, cout = self.full_adder(x1, x2, x3)
        total, carry = self.full_adder(first, x4, carry_in)
        return total, carry, cout


def reduce(netlist, columns):
    """Every column to at most two bits, from the least significant up.

    A column's bits are taken oldest first, so that sums made in the column wait for its other
    bits. A 4-2 compressor takes its cin from the cout of one in the column below, or from a fifth
    bit; carries and couts left over go up a column.
    """
    pools = [list(bits) for bits in columns] + [[], []]
    couts = [[] for _ in pools]
    for weight in range(len(pools) - 1):
        pool, arriving = pools[weight], couts[weight]
        while len(pool) + len(arriving) > 2:
            if len(pool) >= 4 and (arriving or len(pool) >= 5):
                carry_in = arriving.pop(0) if arriving else pool.pop(4)
                total, carry, cout = netlist.compressor(*pool[:4], carry_in)
                del pool[:4]
                couts[weight + 1].append(cout)
            else:
                inputs = [pool.pop(0) for _ in range(min(3, len(pool)))]
                while len(inputs) < 3:
                    inputs.append(arriving.pop(0))
                total, carry = netlist.full_adder(*inputs)
            pool.append(total)
            pools[weight + 1].append(carry)
        pool += arriving
    while not pools[-1]:
        pools.pop()
    return pools


def netlist_text(cells):
    netlist = Netlist(cells)
    columns = [[] for _ in range(2 * BITS - 1)]
    products = []
    for i in range(BITS):
        for j in range(BITS):
            name = f"pp{i}_{j}"
            products.append(f"  assign {name} = a[{i}] & b[{j}];")
            columns[i + j].append(name)
    columns = reduce(netlist, columns)

    # ripple-carry adder over the last two rows, majority carries where the netlist has the cell
    product = []
    carry = None
    for weight, bits in enumerate(columns):
        bits = bits + ([carry] if carry else [])
        if len(bits) == 1:
            product.append(bits[0])
            carry = None
        elif len(bits) == 2:
            total, carry = netlist.half_adder(*bits)
            product.append(total)
        else:
            total, carry = netlist.full_adder(*bits, majority=True)
            product.append(total)
    if carry:
        product.append(carry)
    if len(product) > 2 * BITS:
        raise ValueError(f"{len(product)} product bits")
    product += ["1'b0"] * (2 * BITS - len(product))

    compressors = cells.compressor or f"two full adders of {cells.xor} and {cells.mux} each"
    head = ["// Generated by block/mult6x6/generate.py; do not edit.",
            f"// A 6x6 unsigned multiplier: partial products reduced by 4-2 compressors ({compressors}),",
            f"// full adders of {cells.xor} and {cells.mux} where a column has fewer bits, and a ripple-carry adder"
            + (f" with {cells.majority} carries." if cells.majority else " of the same full adders."),
            "",
            f"module {cells.module} (a, b, p);",
            "  input [5:0] a;",
            "  input [5:0] b;",
            "  output [11:0] p;",
            ""]
    names = [f"pp{i}_{j}" for i in range(BITS) for j in range(BITS)] + netlist.wires
    body = [f"  wire {name};" for name in names] + [""] + products + [""] + netlist.lines + [""]
    body += [f"  assign p[{weight}] = {net};" for weight, net in enumerate(product)]
    return "\n".join(head + body + ["endmodule", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=HERE)
    args = parser.parse_args(argv)
    for cells in (OURS, KIT):
        path = args.out / f"{cells.module}.v"
        path.write_text(netlist_text(cells))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
