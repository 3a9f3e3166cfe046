"""Device sizes of the preamplifier blocks, read from the gm/ID tables.

Each block is a function that returns its entries. A device entry is sized from
one handle (a gm/ID, a width, a Vgs or a ratio to another device) and keeps the
table row at its operating density, so gm, gds and Cgg come with it. New blocks,
such as the bias and the DAC unit, are added to BLOCKS.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sizing.tables import DEFAULT_DIR, TableError, load


@dataclass
class Device:
    name: str
    model: str
    table: str
    length: float
    width: float
    current: float
    row: dict
    reason: str

    @property
    def area(self):
        return self.width * self.length

    @property
    def gm(self):
        return self.row["gm_id"] * self.current

    @property
    def gds(self):
        return self.row["gds_id"] * self.current

    @property
    def cgg(self):
        return self.gm / (2 * math.pi * self.row["ft"])

    def line(self):
        return (f"{self.name:7s} {self.model:14s} W={self.width:8.2f} L={self.length:<4g} "
                f"ID={self.current * 1e6:7.1f}u gm/ID={self.row['gm_id']:5.2f} "
                f"gm={self.gm * 1e3:6.3f}m Vgs={self.row['vgs']:.3f} "
                f"VA={1 / self.row['gds_id']:5.1f} Cgg={self.cgg * 1e12:6.3f}p  * {self.reason}")


@dataclass
class Figure:
    name: str
    value: float
    unit: str
    reason: str

    def line(self):
        return f"{self.name:7s} {self.value:10.4g} {self.unit:6s}  * {self.reason}"


@dataclass
class Tables:
    directory: Path = DEFAULT_DIR
    cache: dict = field(default_factory=dict)

    def get(self, table, length):
        key = (table, length)
        if key not in self.cache:
            self.cache[key] = load(table, length, self.directory)
        return self.cache[key]


def by_gm_id(tables, name, model, table, length, current, gm_id, reason):
    row = tables.get(table, length).at(gm_id)
    width = current / row["id_w"]
    return Device(name, model, table, length, width, current, row, reason)


def by_width(tables, name, model, table, length, current, width, reason):
    row = tables.get(table, length).at_density(current / width)
    return Device(name, model, table, length, width, current, row, reason)


def by_ratio(tables, name, reference, ratio, current, reason, table=None):
    """Same length and model as `reference`, width scaled by `ratio`."""
    table = table or reference.table
    width = reference.width * ratio
    row = tables.get(table, reference.length).at_density(current / width)
    return Device(name, reference.model, table, reference.length, width, current, row, reason)


def by_vgs(tables, name, model, table, length, current, vgs, reason):
    row = tables.get(table, length).at_vgs(vgs)
    width = current / row["id_w"]
    return Device(name, model, table, length, width, current, row, reason)


# Amplifier operating point at tt, rest (out 0.90 V)
OTA = {
    "tail": 70e-6,
    "dac_per_node": 0.65e-6,
    "bias": 10e-6,
    "m7": 0.70e-3,
    "divider": 2000.0,
    "rest": 0.90,
    "top": 1.40,
    "ref": 0.40,
    "pair_area": 1200.0,
    "pair_length": 4.0,
    "mirror_width": 56.0,
    "mirror_length": 4.0,
    "cascode_width": 20.5,
    "cascode_length": 1.0,
    "cascode_bias_width": 10.5,
    "drain_set_width": 3.0,
    "drain_set_length": 4.0,
    "m6_width": 364.0,
    "m6_length": 1.0,
    "tail_length": 2.0,
    "tail_gm_id": 14.0,
    "out_length": 1.0,
    "out_gm_id": 13.0,
    # M9 sits at Vsd = Vsg, M7 at 0.90 V, and at L = 1 um the two differ by
    # about 4% in current per um (testbench, tt). The table's gds at 0.5 V
    # predicts only 1%, so the measured figure is used.
    "m9_excess": 1.04,
    "m6_top": 50e-6,
    "beta": 0.1,
    "cc_width": 22.0,
    "cc_half_length": 11.0,
    "load": 5e-12,
    "mim_density": 2e-15,
    "mim_edge": 0.15,
    "avt_pair": 10.89e-3,
    "avt_mirror": 5.456e-3,
}


def second_pole(m6, cc, load):
    c1 = m6.cgg
    return m6.gm * cc / (c1 * load + cc * (c1 + load)) / (2 * math.pi)


def preamp_ota(tables, targets=OTA):
    half = targets["tail"] / 2
    mirror_current = half - targets["dac_per_node"]
    divider_rest = (targets["rest"] - targets["ref"]) / targets["divider"]
    m6_current = targets["m7"] - divider_rest
    entries = []

    # First stage
    pair_width = targets["pair_area"] / targets["pair_length"]
    m1 = by_width(tables, "M1/M2", "pfet_01v8_lvt", "pfet_01v8_lvt_nwell", targets["pair_length"],
                  half, pair_width, "area for offset and flicker, n-well on vdd; gm/ID follows")
    m3 = by_width(tables, "M3/M4", "nfet_01v8_lvt", "nfet_01v8_lvt", targets["mirror_length"],
                  mirror_current, targets["mirror_width"],
                  "wide so that Vgs3 drifts with Vgs6; L for flicker and matching")
    m3c = by_width(tables, "M3C/M4C", "nfet_01v8_lvt", "nfet_01v8_lvt", targets["cascode_length"],
                   mirror_current, targets["cascode_width"],
                   "cascode, short for a small load at the mirror drains")
    entries += [m1, m3, m3c]

    # Cascode bias
    m10 = by_width(tables, "M10", "nfet_01v8_lvt", "nfet_01v8_lvt", targets["cascode_length"],
                   targets["bias"], targets["cascode_bias_width"],
                   "diode for vbc at 0.57 of the cascode density, Vgs 35 mV lower")
    m11 = by_width(tables, "M11", "nfet_01v8_lvt", "nfet_01v8_lvt", targets["drain_set_length"],
                   targets["bias"], targets["drain_set_width"],
                   "triode below M10 for about 0.2 V on the mirror drains; row assumes saturation")
    entries += [m10, m11]

    # Second stage
    m6 = by_width(tables, "M6", "nfet_01v8_lvt", "nfet_01v8_lvt", targets["m6_length"], m6_current,
                  targets["m6_width"], "gm into the 2 kohm divider, short for a small C1")
    entries.append(m6)

    # Current sources
    m8 = by_gm_id(tables, "M8", "pfet_01v8", "pfet_01v8", targets["tail_length"], targets["bias"],
                  targets["tail_gm_id"], "tail diode at high gm/ID, low Vdsat for M5")
    units = targets["tail"] / targets["bias"]
    m5 = by_ratio(tables, "M5", m8, units, targets["tail"], f"{units:.0f} units of M8")
    m12 = by_ratio(tables, "M12", m8, 1, targets["bias"], "one unit of M8 into M10")
    m7_unit = by_gm_id(tables, "M7/70", "pfet_01v8", "pfet_01v8", targets["out_length"], targets["bias"],
                       targets["out_gm_id"], "")
    m7 = by_ratio(tables, "M7", m7_unit, targets["m7"] / targets["bias"], targets["m7"],
                  "70 units at gm/ID 13, Vdsat under 0.22 V; loses under 5% from 0.90 to 0.22 V")
    m9 = by_ratio(tables, "M9", m7_unit, 1 / targets["m9_excess"], targets["bias"],
                  "unit width less the 4% that its higher Vsd adds")
    entries += [m8, m5, m12, m9, m7]

    # Small-signal estimates at rest
    cascode_gain = m3c.gm / m3c.gds
    gain1 = m1.gm / (m1.gds + m3.gds / cascode_gain)
    load = 1 / (1 / targets["divider"] + m6.gds + m7.gds)
    gain2 = m6.gm * load

    # Compensation
    # Cc is set on benches/ota_loop.sp (4.57 MHz with two 22 x 11 um halves, tt), as the formula
    # reads high. At gain 20 one half leaves with half of beta, so the crossover stays near.
    c1 = m6.cgg
    half = targets["mim_density"] * (targets["cc_width"] + targets["mim_edge"]) * (
        targets["cc_half_length"] + targets["mim_edge"])
    cc = 2 * half
    crossover = targets["beta"] * m1.gm * gain2 / (2 * math.pi * ((1 + gain2) * cc + c1))
    crossover_g20 = targets["beta"] / 2 * m1.gm * gain2 / (2 * math.pi * ((1 + gain2) * half + c1))
    entries.append(Figure("Cc", cc * 1e12, "pF", "two cap_mim_m3_1 halves at 2 fF/um2"))
    entries.append(Figure("Cc W", targets["cc_width"], "um", "each half"))
    entries.append(Figure("Cc half L", targets["cc_half_length"], "um",
                          "drawn for a crossover near 5 MHz at beta 0.1"))
    entries.append(Figure("fc", crossover / 1e6, "MHz",
                          "beta gm1 A2 / (2 pi ((1 + A2) Cc + C1)), over the bench"))
    entries.append(Figure("fc at gain 20", crossover_g20 / 1e6, "MHz",
                          "beta/2 with one half of Cc, the same formula"))

    p2 = second_pole(m6, cc, targets["load"])
    m6_top = by_width(tables, "M6", m6.model, m6.table, m6.length, targets["m6_top"], m6.width, "")
    p2_top = second_pole(m6_top, cc, targets["load"])
    mirror_pole = m3.gm / (2 * math.pi * 2 * m3.cgg)
    offset_pair = math.sqrt(2) * targets["avt_pair"] / math.sqrt(m1.area)
    offset_mirror = math.sqrt(2) * targets["avt_mirror"] / math.sqrt(m3.area) * m3.gm / m1.gm
    entries += [
        Figure("gm1", m1.gm * 1e3, "mS", "pair transconductance"),
        Figure("gm3/gm1", m3.gm / m1.gm, "", "mirror noise and offset weight"),
        Figure("gm6/gm1", m6.gm / m1.gm, "", "times 1/beta, the right-half-plane zero over crossover"),
        Figure("A1", 20 * math.log10(gain1), "dB",
               "gm1 / (gds2 + gds4 / (gm4C ro4C)), near gm1 / gds2; table gds at 0.5 V"),
        Figure("A2", 20 * math.log10(gain2), "dB", "gm6 (2 kohm || ro6 || ro7)"),
        Figure("A0", 20 * math.log10(gain1 * gain2), "dB", "estimate, the testbench measures it"),
        Figure("p2", p2 / 1e6, "MHz", "gm6 Cc / (C1 C2 + Cc (C1 + C2)), C1 = Cgg6"),
        Figure("p2top", p2_top / 1e6, "MHz", "the same with M6 at 50 uA, top of the swing"),
        Figure("pmir", mirror_pole / 1e6, "MHz",
               "gm3 / (Cgg3 + Cgg4), cascode and junctions left out"),
        Figure("sig1", offset_pair * 1e3, "mV", "pair Vth mismatch on the input, one sigma"),
        Figure("sig3", offset_mirror * 1e3, "mV", "mirror Vth mismatch on the input, one sigma"),
        Figure("sigma", math.hypot(offset_pair, offset_mirror) * 1e3, "mV", "untrimmed, one sigma"),
    ]
    return entries


BLOCKS = {
    "preamp_ota": preamp_ota,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to size")
    parser.add_argument("--tables", type=Path, default=DEFAULT_DIR, help="folder of gm/ID tables")
    args = parser.parse_args(argv)

    tables = Tables(args.tables)
    for block in args.blocks:
        if block not in BLOCKS:
            parser.error(f"unknown block {block}; known: {', '.join(BLOCKS)}")
        print(f"{block}")
        try:
            entries = BLOCKS[block](tables)
        except TableError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        for entry in entries:
            print("  " + entry.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
