# ----------------------------------------------------------------------------
# stab_post.py  K, mu and output resistance of the stab bench's runs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sopla import rf  # noqa: E402

NAMES = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
MODES = {0: "normal", 1: "test"}
ROUT_AT = 4.0e9


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst_k = worst_mu = None
    routs = []
    for mode, label in MODES.items():
        for code in range(8):
            frequencies, vectors = rf.read_wrdata(folder / f"stab_m{mode}_c{code}.dat", NAMES)
            s = rf.s_matrix(vectors["s_1_1"], vectors["s_1_2"], vectors["s_2_1"], vectors["s_2_2"])
            k, k_at = rf.k_min(s, frequencies)
            m, m_at = rf.mu_min(s, frequencies)
            index = int(abs(frequencies - ROUT_AT).argmin())
            rout = float(rf.output_resistance(vectors["s_2_2"][index]))
            routs.append(rout)
            print(f"{label} mode, code {code}: K {k:.3f} at {k_at / 1e9:.2f} GHz, "
                  f"mu {m:.3f} at {m_at / 1e9:.2f} GHz, Rout {rout:.1f} ohm at 4 GHz")
            worst_k = k if worst_k is None else min(worst_k, k)
            worst_mu = m if worst_mu is None else min(worst_mu, m)
    print(f"k_min = {worst_k:.4f}")
    print(f"mu_min = {worst_mu:.4f}")
    print(f"rout_min_ohm = {min(routs):.2f}")
    print(f"rout_max_ohm = {max(routs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
