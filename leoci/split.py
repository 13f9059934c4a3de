import re

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")


def _joined(lines):
    """Netlist lines with continuation lines joined to the line they continue."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def switch_off(text, cell, devices=None, ground="VSSA"):
    """Netlist text with the mismatch of a cell's devices switched off (mm_ok=0).

    A device drawn without mismatch takes no random number, so each is followed by a copy with its
    mismatch on and every terminal on the cell's ground. The copy carries no current and takes the
    same numbers, so every later device keeps the draw it has in the whole netlist.
    """
    lines = _joined(text.splitlines())
    out, inside, switched = [], False, 0
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:1] == [".subckt"] and len(words) > 1 and words[1] == cell:
            inside = True
            if ground not in words[2:]:
                raise ValueError(f"{cell} has no port {ground}")
            out.append(line)
            continue
        if inside and lower[:1] == [".ends"]:
            inside = False
            out.append(line)
            continue
        model = next((i for i, word in enumerate(lower) if word in DEVICE_MODELS), None)
        if not inside or model is None or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        if devices is not None and words[0] not in devices:
            out.append(line)
            continue
        if any(word.startswith("mm_ok=") for word in lower):
            raise ValueError(f"{cell}: {words[0]} already sets mm_ok")

        # an inline comment would swallow the parameter appended to the line
        line = re.sub(r"\s\$.*", "", line)
        words = line.split()
        out.append(line + " mm_ok=0")
        copy = [words[0] + "_draw"] + [ground] * (model - 1) + words[model:]
        out.append(" ".join(copy))
        switched += 1
    if not switched:
        raise ValueError(f"no device of {cell} matched {sorted(devices) if devices else 'the cell'}")
    return "\n".join(out) + "\n"
