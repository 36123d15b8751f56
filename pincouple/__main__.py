"""Command line: python -m pincouple STEP [ARGS]."""

import importlib
import sys

STEPS = {
    "extract": ("pincouple.netlists", "main_extract"),
    "plain": ("pincouple.netlists", "main_plain"),
    "lvs": ("pincouple.netlists", "main_lvs"),
    "models": ("pincouple.spice.models", "main"),
    "measure": ("pincouple.pincap.measure", "main"),
    "histograms": ("pincouple.pincap.histograms", "main"),
    "cellgroup": ("pincouple.liberty.writer", "main_cellgroup"),
    "merge": ("pincouple.liberty.writer", "main_merge"),
    "readback": ("pincouple.liberty.readback", "main"),
    "report": ("pincouple.pincap.report", "main"),
    "kitproof": ("pincouple.pincap.kitproof", "main"),
    "direct": ("pincouple.pincap.direct", "main"),
    "directproof": ("pincouple.pincap.directproof", "main"),
    "directgate": ("pincouple.pincap.directproof", "main_gate"),
    "directplan": ("pincouple.pincap.direct", "main_plan"),
    "candidates": ("pincouple.pincap.candidates", "main"),
    "pending": ("pincouple.pending", "main"),
    "arcs": ("pincouple.timing.characterise", "main"),
    "arcplan": ("pincouple.timing.plan", "main"),
    "timingproof": ("pincouple.timing.kitproof", "main"),
    "timingreport": ("pincouple.timing.report", "main"),
    "sample": ("pincouple.sample", "main"),
    "techfile": ("pincouple.magictech", "main"),
    "map": ("pincouple.mapping", "main"),
}


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in STEPS:
        print("usage: python -m pincouple STEP [ARGS]\nsteps: " + ", ".join(STEPS), file=sys.stderr)
        return 2
    module_name, function_name = STEPS[argv[0]]
    function = getattr(importlib.import_module(module_name), function_name)
    return int(function(argv[1:]) or 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
