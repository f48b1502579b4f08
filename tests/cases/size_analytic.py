"""wood on the analytic objective of tests/test_size.py"""

import os
import signal
import sys

TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.dirname(TESTS), TESTS]

from test_size import FakeObjective  # noqa: E402
from wood import cli  # noqa: E402
from wood.optimise import objective  # noqa: E402

# Objective call that waits for a signal, 0 for none
HOLD = int(os.environ.get("SIZE_ANALYTIC_HOLD", "0"))


class Held(FakeObjective):
    def evaluate(self, batch):
        if len(self.calls) + 1 == HOLD:
            print(f"size_analytic: holding objective call {HOLD}", flush=True)
            while True:
                signal.pause()
        return super().evaluate(batch)


def build(kit, block, jobs, folder, base=None):
    return Held()


# Swap the objective and run the command line as python -m wood does
objective.build = build
sys.exit(cli.main())
