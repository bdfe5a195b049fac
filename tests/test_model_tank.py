from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path):
    """Instance name to (model, parameters) of the first subcircuit in a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        model = max(index for index, word in enumerate(words) if "=" not in word)
        found[words[0]] = (words[model], words[model + 1:])
    return found


def test_model_tank_carries_the_vco_devices():
    vco = devices(ROOT / "circuits" / "vco.sp")
    tank = devices(ROOT / "model" / "tank.sp")
    assert len(tank) > 20
    for name, device in tank.items():
        assert name in vco, f"{name} of the model's tank is not in the vco"
        assert device == vco[name], f"{name} differs: model {device}, vco {vco[name]}"
