# Dead-oscillator case caught by the wrong rule

The first `dead_oscillator` case fed `fb_half` from a divider free-running at 3.8 GHz. Every count then lay below the target, so the search ended on code 0 and failed on the end-code rule. A copy without the frozen-count rule still passed.

The free-running divider of the review's case runs near the loop's own frequency. At exactly 32 fref the counts sit on the target at every code, so only the rule on a step under 8 counts between the neighbours can fail the search. The case now runs there, and a copy without that rule ends the search on code 14 and fails three checks.
