"""Model fit at the corner"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_BENCH = ROOT / "benches" / "model.py"


def corner_parameters(cpu):
    """Model parameters from the block decks at this corner, as the model bench measures them, with the tank
    fitted at the corner's temperature alone, for benches that settle there and run no drift ramp.

    The fit's CPU seconds go into cpu["model_fit"]. A fit that fails raises RuntimeError.
    """
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    bench = importlib.util.module_from_spec(spec)
    if str(MODEL_BENCH.parent) not in sys.path:
        sys.path.insert(0, str(MODEL_BENCH.parent))
    try:
        spec.loader.exec_module(bench)
        model_env = bench.Environment()
        parameters = bench.measured(model_env, corner_only=True)
    except (AttributeError, ImportError, RuntimeError, ValueError) as error:
        raise RuntimeError(f"the model's fit at this corner failed ({error!r})") from error
    cpu["model_fit"] = model_env.cpu
    return parameters
