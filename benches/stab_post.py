# ----------------------------------------------------------------------------
# stab_post.py  K, mu and output resistance of the stab bench's runs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sopla import rf  # noqa: E402

NAMES   = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
MODES   = {0: "normal", 1: "test"}
CODES   = range(8)
RETURNS = {0: "chip alone", 1: "ground return"}
ROUT_AT = 4.0e9


def sweep(folder: Path, ret: int) -> dict:
    """Least K and mu over every code and mode, and Rout at 4 GHz of each."""
    worst = {"k": None, "mu": None}
    routs = []
    for mode, label in MODES.items():
        for code in CODES:
            path = folder / f"stab_r{ret}_m{mode}_c{code}.dat"
            frequencies, vectors = rf.read_wrdata(path, NAMES)
            s = rf.s_matrix(vectors["s_1_1"], vectors["s_1_2"], vectors["s_2_1"], vectors["s_2_2"])
            found = {"k": rf.k_min(s, frequencies), "mu": rf.mu_min(s, frequencies)}
            line = (f"{RETURNS[ret]}, {label} mode, code {code}: "
                    f"K {found['k'][0]:.3f} at {found['k'][1] / 1e9:.2f} GHz, "
                    f"mu {found['mu'][0]:.3f} at {found['mu'][1] / 1e9:.2f} GHz")

            # The return can make the output active, where 1 / Re(Yout) has
            # no meaning, so Rout is taken on the chip alone.
            if ret == 0:
                index = int(abs(frequencies - ROUT_AT).argmin())
                routs.append(float(rf.output_resistance(vectors["s_2_2"][index])))
                line += f", Rout {routs[-1]:.1f} ohm at 4 GHz"
            print(line)

            for name, (value, at) in found.items():
                if worst[name] is None or value < worst[name][0]:
                    worst[name] = (value, at, label, code)
    worst["rout"] = routs
    return worst


def figures(folder: Path) -> dict[str, float]:
    alone = sweep(folder, 0)
    grounded = sweep(folder, 1)
    result = {}
    for prefix, worst in (("", alone), ("return_", grounded)):
        for name in ("k", "mu"):
            value, at, label, code = worst[name]
            print(f"{RETURNS[1 if prefix else 0]}: least {name} {value:.4f} at "
                  f"{at / 1e9:.2f} GHz, {label} mode, code {code}")
            result[f"{name}_{prefix}min"] = value
            result[f"{name}_{prefix}min_ghz"] = at / 1e9
    result["rout_min_ohm"] = min(alone["rout"])
    result["rout_max_ohm"] = max(alone["rout"])
    return result


def main() -> int:
    for name, value in figures(Path(os.environ["SIGNOFF_DIR"])).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
