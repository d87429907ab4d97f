# ----------------------------------------------------------------------------
# noise_post.py  Noise figure of the noise bench's runs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sopla import rf  # noqa: E402

CODES = (0, 4, 7)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = None
    for code in CODES:
        frequencies, vectors = rf.read_wrdata(folder / f"noise_c{code}.dat", ["inoise_spectrum"],
                                              complex_values=False)
        nf = rf.nf_db_added(vectors["inoise_spectrum"])
        value, at = rf.maximum_point(nf, frequencies, rf.BAND)
        print(f"code {code}: worst NF {value:.3f} dB at {at / 1e9:.2f} GHz")
        if worst is None or value > worst:
            worst = value
    print(f"nf_max_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
