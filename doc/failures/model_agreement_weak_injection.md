# Model agreement: a 30% α slip passes at weak injection

## 1. Failure

The agreement check must fail two step responses whose α differs by 30%. On the late step (the reference a quarter output cycle late, always injected), built from the loop's cycle recursion with the injection share β, that holds at tt at 320 MHz (α 0.141, β 0.893) with 23.8% and 30.2% in the two orders. At ff at 640 MHz (α 0.111, β 0.442) the two responses differ by only 17.4% and 16.1% of the larger peak, so a model whose loop gain is 30% off would pass model_agreement there.

## 2. Cause

With β near 0.44 the carried phase (1 − β)·p dominates the first cycles after the step, and it does not depend on α. The response's peak comes two to three cycles after the step, where a 30% change of α has moved it by less than a fifth.

## 3. Fix

None yet. The model agreement unit test keeps the ff case as an expected failure with its figures, so that it turns into an error once the check catches the slip. The injection window, with β near 1, is expected to remove it, because at β = 0.893 the same slip gives 23.8% and 30.2%.

## 4. Runs

The α and β are the model bench's figures at tt and ff (the datasheet, section 6.5, "Loop on the model"). The responses are from loopfit.window_errors with a linear injection table and a threshold of 2.2 stage delays, which the late step never reaches, and the agreement is measure.agreement_pct on 32 cycles after the step cycle less the mean of the 8 before it.
