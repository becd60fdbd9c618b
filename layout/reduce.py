"""Reduces the drawn core's extracted netlist for the whole circuit's records.

Magic's extraction (`signoff extract design/extract.toml core`) gives one MOS device a finger and
keeps every dummy MIM unit of the array's ring. This script writes the same circuit with

- the parallel fingers of one transistor merged into one device: same model, gate, bulk and
  length, the same pair of drain and source nets in either order; w, as, ad, ps and pd add up
  (each finger's drain and source areas go to the net they sit on) and ng counts the fingers,
  so the kit's PSP sees the same finger width and junctions as in the layout;
- every MIM unit whose two plates are on one net dropped, because it carries no charge;
- every wiring capacitor, resistor and floating-net resistor kept as extracted.

Each transistor then costs the transient one PSP evaluation in place of one a finger, which is
where a record's CPU time goes. A merged device draws its mismatch once, for its whole area, as
the schematic's device does.

    python3 layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL = "cap_cmim"
SUMMED = ("w", "as", "ad", "ps", "pd")
SIZE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text, where):
    """A SPICE number with an optional scale letter (f, p, n, u, m), as Magic writes it."""
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def mos(fields, where):
    """name, (d, g, s, b), model and parameters of one MOS line."""
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise NetlistError(f"{where}: not a MOS line")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: unexpected field {field!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"{where}: already merged or multiplied")
    return fields[0], tuple(fields[1:5]), fields[5], params


def merge(fingers):
    """One device for fingers that share model, gate, bulk, length and the drain-source pair."""
    name, (d, g, s, b), model, first = fingers[0]
    total = {key: 0.0 for key in SUMMED}
    for where, (fd, _, fs, _), _, params in fingers:
        sizes = {key: value(params[key], where) for key in SUMMED}
        if (fd, fs) != (d, s):   # drawn the other way round: its drain area sits on s
            sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
            sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
        for key in SUMMED:
            total[key] += sizes[key]
    extra = " ".join(f"{key}={text}" for key, text in first.items()
                     if key not in SUMMED + ("l", "ng", "m"))
    line = (f"{name} {d} {g} {s} {b} {model} w={total['w'] * 1e6:.6g}u l={first['l']} "
            f"ng={len(fingers)} as={total['as'] * 1e12:.6g}p ad={total['ad'] * 1e12:.6g}p "
            f"ps={total['ps'] * 1e6:.6g}u pd={total['pd'] * 1e6:.6g}u")
    return line + (" " + extra if extra else "")


def reduce(lines):
    """The reduced netlist's lines, and the counts of fingers, devices and dropped units."""
    body, groups, order = [], {}, []
    subckt = ends = False
    dropped = 0
    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip("\n")
        where = f"line {number}"
        fields = line.split()
        if not fields or line.startswith("*"):
            body.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            subckt = True
            body.append(line)
        elif head == ".ends":
            ends = True
            body.append(None)   # merged devices go in before the end
            body.append(line)
        elif head.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        elif head[0] == "x" and len(fields) > 5 and fields[5] in MOS_MODELS:
            finger = mos(fields, where)
            _, (d, g, s, b), model, params = finger
            key = (model, g, b, params["l"], tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
        elif head[0] == "x" and MIM_MODEL in fields:
            if len(fields) < 4 or fields[3] != MIM_MODEL:
                raise NetlistError(f"{where}: a MIM line with its model out of place")
            if fields[1] == fields[2]:
                dropped += 1
            else:
                body.append(line)
        elif head[0] in "xcr":
            body.append(line)
        else:
            raise NetlistError(f"{where}: unexpected line {line!r}")
    if not subckt or not ends:
        raise NetlistError("no .subckt ... .ends")
    if not groups:
        raise NetlistError("no MOS device")
    devices = [merge(groups[key]) for key in order]
    out = []
    for line in body:
        out.extend(devices if line is None else [line])
    fingers = sum(len(group) for group in groups.values())
    return out, fingers, len(devices), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED.spice REDUCED.spice")
    try:
        with open(argv[1]) as handle:
            out, fingers, devices, dropped = reduce(handle.readlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce.py: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write("* Generated by layout/reduce.py from Magic's extraction: parallel fingers merged,\n")
        handle.write("* MIM units with both plates on one net dropped. Do not edit.\n")
        handle.write("\n".join(out) + "\n")
    print(f"reduce.py: {fingers} MOS fingers into {devices} devices, "
          f"{dropped} shorted MIM units dropped")


if __name__ == "__main__":
    main(sys.argv)
