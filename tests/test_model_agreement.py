# ==============================================================================
# test_model_agreement.py  --  the late step's agreement against a 30% alpha slip
# ==============================================================================
import numpy as np
import pytest

from loopfit import window_errors
from measure import agreement_pct, step_response

AT     = 60
CYCLES = 120
SLIP   = 1.3

# alpha and beta of the window's injection as the model bench measured them at each corner
# (commit 6ab63e4, detector extracted)
MEASURED = [
    pytest.param(320e6, 0.148, 1.02, id="tt_320"),
    pytest.param(640e6, 0.157, 1.08, id="tt_640", marks=pytest.mark.xfail(
        strict=True, reason="at beta 1.08 the injection overshoots by 8% of the step, and a 30% alpha slip moves the response by only 16.6 and 19.9% of its peak")),
    pytest.param(320e6, 0.161, 1.03, id="ss_320"),
    pytest.param(640e6, 0.133, 1.19, id="ss_640", marks=pytest.mark.xfail(
        strict=True, reason="at beta 1.19 the overshoot carries 19% of the step into the next cycle, and a 30% alpha slip moves the response by only 11.0 and 12.4% of its peak")),
    pytest.param(320e6, 0.191, 1.01, id="ff_320"),
    pytest.param(640e6, 0.122, 1.04, id="ff_640", marks=pytest.mark.xfail(
        strict=True, reason="at beta 1.04 a 30% alpha slip moves the response by 18.4% of the slower loop's peak, under 20%, and by 22.6% of the faster one's")),
]


def late_response(f_out, alpha, beta):
    """Response to a reference that steps a quarter output cycle late, which the window always injects."""
    skews = np.linspace(-4e-9, 4e-9, 81)
    errors, skipped = window_errors(alpha, -0.25 / f_out, (skews, -beta * skews), threshold=2.2 / (10 * f_out),
                                    cycles=CYCLES, at=AT)
    assert not skipped.any()
    return step_response(errors, AT)


@pytest.mark.parametrize("f_out, alpha, beta", MEASURED)
def test_alpha_slip_fails_in_both_orders(f_out, alpha, beta):
    model = late_response(f_out, alpha, beta)
    transistors = late_response(f_out, SLIP * alpha, beta)
    assert agreement_pct(model, transistors) > 20
    assert agreement_pct(transistors, model) > 20


@pytest.mark.parametrize("f_out, alpha, beta", [pytest.param(*case.values, id=case.id) for case in MEASURED])
def test_equal_responses_agree(f_out, alpha, beta):
    assert agreement_pct(late_response(f_out, alpha, beta), late_response(f_out, alpha, beta)) < 20


def test_late_step_response_has_the_loop_sign():
    # a late reference leaves the ring early, so the pump slows it and the next error is positive
    response = late_response(640e6, 0.18, 1.0)
    assert response[0] == pytest.approx(0.18 * 0.25 / 640e6, rel=1e-9)
    assert response[1] == pytest.approx(0.18 * 0.82 * 0.25 / 640e6, rel=1e-9)
