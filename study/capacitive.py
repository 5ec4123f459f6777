# Strong-driver study: pad descriptions with two capacitive fixtures
"""Writes a copy of each given pad description with the fourteen default fixtures, two capacitive
fixtures (1 kohm to VDD/2 with 2 pF and with 8 pF) and a 40 ns characterisation transient, its
model file renamed STEM_cap.ibs. Usage: capacitive.py OUTPUT_FOLDER PAD.toml ..."""
import pathlib
import re
import sys

# the default fixtures of src/pad.rs, read from there so that the copy keeps them
DEFAULTS = re.findall(r"\(([\d.]+), ([\d.]+)\)", re.search(r"DEFAULT_FIXTURES[^=]*=\s*\[(.*?)\];", pathlib.Path("src/pad.rs").read_text(), re.S).group(1))
CAPACITIVE = [(1000.0, 0.5, 2e-12), (1000.0, 0.5, 8e-12)]


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    if len(DEFAULTS) != 14:
        raise SystemExit(f"src/pad.rs: found {len(DEFAULTS)} default fixtures, not 14")
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        text = pathlib.Path(name).read_text()
        if re.search(r"^\[\[fixture\]\]|^\[transient\]", text, re.M):
            raise SystemExit(f"{name}: has its own fixtures or transient; this copy adds both")
        stem = re.search(r'^ibis_file = "(.*)\.ibs"$', text, re.M)
        if not stem:
            raise SystemExit(f"{name}: no ibis_file")
        text = text.replace(stem.group(0), f'ibis_file = "{stem.group(1)}_cap.ibs"')
        fixtures = "".join(f"\n[[fixture]]\nr = {r}\nv_share = {v}\nc = 0.0\n" for r, v in DEFAULTS)
        fixtures += "".join(f"\n[[fixture]]\nr = {r}\nv_share = {v}\nc = {c}\n" for r, v, c in CAPACITIVE)
        fixtures += "\n[transient]\nstep = 5e-12\nstop = 40e-9\n"
        at = text.index("[[model]]")
        text = text[:at] + "# study copy: the fourteen default fixtures and two capacitive ones\n" + fixtures + "\n" + text[at:]
        (folder / pathlib.Path(name).name).write_text(text)
        print(f"capacitive: wrote {folder / pathlib.Path(name).name}")


main()
