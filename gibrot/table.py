"""Gibrot state table"""

from dataclasses import dataclass

import numpy as np

STATES = 16
CODE_BITS = 5
FULL_CODE = 2 ** CODE_BITS - 1
VARACTOR_BITS = 3
VARACTOR_MID = 4
ROW_BITS = 2 + 2 * CODE_BITS
STREAM_BITS = STATES * ROW_BITS + 2 * VARACTOR_BITS


@dataclass(frozen=True)
class Row:
    i_code: int
    q_code: int
    i_neg: int
    q_neg: int

    def check(self):
        for name in ("i_code", "q_code"):
            if not 0 <= getattr(self, name) <= FULL_CODE:
                raise ValueError(f"{name} {getattr(self, name)} is outside 0..{FULL_CODE}")
        for name in ("i_neg", "q_neg"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1")


@dataclass(frozen=True)
class Table:
    rows: tuple
    vi: int
    vq: int

    def check(self):
        if len(self.rows) != STATES:
            raise ValueError(f"a table has {STATES} rows, not {len(self.rows)}")
        for row in self.rows:
            row.check()
        for name in ("vi", "vq"):
            if not 0 <= getattr(self, name) < 2 ** VARACTOR_BITS:
                raise ValueError(f"{name} {getattr(self, name)} is outside 0..7")


def target_deg(state, offset=11.25):
    """Intended phase of a state, 22.5 degrees a step."""
    return offset + 22.5 * state


def ideal_row(phase_deg, full=FULL_CODE):
    """Codes of an ideal vector at this phase on a circle of radius full."""
    i_part = full * np.cos(np.radians(phase_deg))
    q_part = full * np.sin(np.radians(phase_deg))
    return Row(int(round(abs(i_part))), int(round(abs(q_part))), int(i_part < 0), int(q_part < 0))


def uncalibrated(reverse=False):
    """Reset table: states at 11.25 + 22.5 k degrees, varactors at mid code."""
    order = range(STATES - 1, -1, -1) if reverse else range(STATES)
    return Table(tuple(ideal_row(target_deg(state)) for state in order), VARACTOR_MID, VARACTOR_MID)


def table_phases_deg(table):
    """Phase that each row's ideal codes point to."""
    phases = []
    for row in table.rows:
        i_part = -row.i_code if row.i_neg else row.i_code
        q_part = -row.q_code if row.q_neg else row.q_code
        phases.append(np.degrees(np.arctan2(q_part, i_part)))
    return np.array(phases)


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def _value(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


def pack(table):
    """Serial stream of a table, in the order the bits are sent on sdi.

    Row 0 goes first. Each row is i_neg, q_neg, i_code[4:0], q_code[4:0],
    most significant bit first; vi[2:0] and vq[2:0] follow the last row.
    """
    table.check()
    stream = []
    for row in table.rows:
        stream += [row.i_neg, row.q_neg] + _bits(row.i_code, CODE_BITS) + _bits(row.q_code, CODE_BITS)
    stream += _bits(table.vi, VARACTOR_BITS) + _bits(table.vq, VARACTOR_BITS)
    return stream


def unpack(stream):
    """Table held by a serial stream written by pack."""
    stream = list(stream)
    if len(stream) != STREAM_BITS or any(bit not in (0, 1) for bit in stream):
        raise ValueError(f"a stream is {STREAM_BITS} bits of 0 and 1")
    rows = []
    for state in range(STATES):
        bits = stream[state * ROW_BITS:(state + 1) * ROW_BITS]
        rows.append(Row(_value(bits[2:7]), _value(bits[7:12]), bits[0], bits[1]))
    tail = stream[STATES * ROW_BITS:]
    table = Table(tuple(rows), _value(tail[:VARACTOR_BITS]), _value(tail[VARACTOR_BITS:]))
    table.check()
    return table


def logic_levels(row, vi, vq):
    """The 18 logic inputs of the shifter for one row, by port name."""
    levels = {f"ic{bit}": (row.i_code >> bit) & 1 for bit in range(CODE_BITS)}
    levels |= {f"qc{bit}": (row.q_code >> bit) & 1 for bit in range(CODE_BITS)}
    levels |= {"ineg": row.i_neg, "qneg": row.q_neg}
    levels |= {f"vi{bit}": (vi >> bit) & 1 for bit in range(VARACTOR_BITS)}
    levels |= {f"vq{bit}": (vq >> bit) & 1 for bit in range(VARACTOR_BITS)}
    return levels


LOGIC_PORTS = tuple(logic_levels(Row(0, 0, 0, 0), 0, 0))
