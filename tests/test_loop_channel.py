# ============================================================================
# test_loop_channel.py  --  broken channel copy against the product parents
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Copy, original file and original subcircuit
PAIRS = [
    ("receiver_break", "benches/receiver.spice", "receiver"),
    ("channel_break", "spice/channel.spice", "channel"),
    ("shaper_break", "spice/shaper.spice", "shaper"),
]
RENAME = {"receiver_break": "receiver", "channel_break": "channel",
          "shaper_break": "shaper", "gate": "sum"}
BREAK_PARAMS = {"vbrk=0", "ibrk=0", "vbrk={vbrk}", "ibrk={ibrk}"}
BREAK_ELEMENTS = {"vbrk", "ibrk"}


def subcircuits(text):
    """Element lines of each subcircuit, comments dropped, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [" ".join(words[2:])]
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(" ".join(words))
    return found


def normalised(lines):
    result = []
    for line in lines:
        words = [RENAME.get(word, word) for word in line.split()
                 if word not in BREAK_PARAMS]
        if words and words[0].lower() in BREAK_ELEMENTS:
            continue
        result.append(" ".join(words))
    return result


def test_copy_matches_originals():
    copies = subcircuits((ROOT / "benches" / "loop_channel.spice").read_text())
    for copy, path, original in PAIRS:
        source = subcircuits((ROOT / path).read_text())[original]
        assert normalised(copies[copy])[0] == source[0], f"{copy}: pins differ"
        assert sorted(normalised(copies[copy])[1:]) == sorted(source[1:]), \
            f"{copy} no longer matches {original} in {path}"


def test_break_is_the_only_change():
    copies = subcircuits((ROOT / "benches" / "loop_channel.spice").read_text())
    shaper = copies["shaper_break"]
    assert any(line.lower().startswith("vbrk gate sum") for line in shaper)
    assert any(line.lower().startswith("ibrk vss gate") for line in shaper)
    assert sum(" gate " in f" {line} " for line in shaper) == 3


def test_changed_original_is_caught(tmp_path):
    text = (ROOT / "spice" / "shaper.spice").read_text()
    changed = text.replace("Cw_out   out   vss 100f", "Cw_out   out   vss 200f")
    assert changed != text
    copies = subcircuits((ROOT / "benches" / "loop_channel.spice").read_text())
    source = subcircuits(changed)["shaper"]
    assert sorted(normalised(copies["shaper_break"])[1:]) != sorted(source[1:])
