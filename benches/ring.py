"""Ring bench: runs benches/ring.sp on the corner's netlists, then the band table of ring_post."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring_post  # noqa: E402
from loop import BenchError, LoopBench  # noqa: E402
from regulator import split_deck  # noqa: E402

DECK = Path(__file__).resolve().parent / "ring.sp"


def main():
    bench = LoopBench.from_environment()
    try:
        bench.simulate("ring", *split_deck(DECK.read_text()))
        ring_post.main()
    except (BenchError, measure.MeasureError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        return 1
    measure.figure("cpu_s", sum(bench.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
