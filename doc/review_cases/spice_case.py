# ------------------------------------------------------------------
# spice_case.py  Deck rendering and ngspice runs for review cases
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


class CaseError(Exception):
    pass


def render(template_name, values):
    text = (HERE / template_name).read_text()
    keys = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = keys - set(values)
    unused = set(values) - keys
    if missing:
        raise CaseError(f"{template_name}: no value for {sorted(missing)}")
    if unused:
        raise CaseError(f"{template_name}: values not used {sorted(unused)}")
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    return text


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CaseError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CaseError(f"kit .spiceinit not found under {root}")
    return path


def run_deck(folder, deck_name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / deck_name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / (Path(deck_name).stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise CaseError(f"{folder / deck_name}: ngspice exit {result.returncode}")
    return output


def value(output, name, origin):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", output, re.MULTILINE)
    if not found:
        raise CaseError(f"{origin}: {name} not printed")
    return float(found[-1])


def values(output, name, origin):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", output, re.MULTILINE)
    if not found:
        raise CaseError(f"{origin}: {name} not printed")
    return [float(text) for text in found]
