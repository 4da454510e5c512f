"""Whole modulator at -40 and 125 C, one after the other, at the corner's process and supply, then the
real-number model with parameters from block simulations at the same corner, over the same 64 drive cycles."""

import sys

import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from model import model  # noqa: E402

TEMPERATURES = {"cold": -40, "hot": 125}
# a cold transient took 19.5 minutes in CI beside the other benches
DECK_MINUTES = 80
CYCLES = 64


def measure():
    body = spicerun.deck_body(spicerun.ROOT / "benches" / "conv.sp")
    decks = [spicerun.write_deck(f"mod_{name}", body, temp=temp) for name, temp in TEMPERATURES.items()]
    results = spicerun.run_all(decks, minutes=DECK_MINUTES)

    mu = {}
    for (name, temp), deck, (values, failed) in zip(TEMPERATURES.items(), decks, results):
        mu[name] = spicerun.need(values, failed, "mu", deck.name)
        print(f"mu_{name} = {mu[name]:.5f}")
        print(f"input_cm_{name}_v = {spicerun.need(values, failed, 'input_cm_v', deck.name):.4f}")
        print(f"p_{name}_mw = {spicerun.need(values, failed, 'p_mw', deck.name):.4f}")
        print(f"logic_reversals_{name} = {values['cosim_reversals']}")
        print(f"logic_reversal_max_{name}_ns = {values['cosim_reversal_max_ns']:.3f}")
    print(f"dmu = {mu['hot'] - mu['cold']:.5f}")

    # the model from the same power-up reset, noise off
    table = model.characterise(list(TEMPERATURES.values()))
    errors = []
    for name, temp in TEMPERATURES.items():
        rows = model.convert(model.parameters(table, temp), CYCLES)
        model_mu = rows["bit"].mean()
        errors.append(abs(model_mu - mu[name]))
        print(f"model_mu_{name} = {model_mu:.5f}")
    print(f"model_err = {max(errors):.5f}")


if __name__ == "__main__":
    spicerun.main(measure)
