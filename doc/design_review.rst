Lofter: cases from the second review of the plan
================================================

The second review read the plan and the specification; it simulated nothing. Each case below was checked
with the shortest simulation that shows it, and the ones that held for the plan are entered here, briefly.

1. The start-up row could pass a bias core that has not started
----------------------------------------------------------------

*Held for the plan.* The plan defined t_start as the moment the core current enters and stays within 5% of
its settled value, without saying that the settled value must be the working current. A core that stays off
past the end of a short run settles on leakage, which is steady once the supply ramp is over, so t_start came
out early and the row passed.

*Shown by:* the start-up measurement's tests (tests/test_post_startup.py): a start cut off by the run's end
and leakage that looks steady without bias_ok; and the bias cell with its start-up kick tied off at ss_cold
(a scratch run): the core sat at 16 pA and the measurement refused.

*Fixed:* benches/startup.sp runs 80 us, well past bias_ok, and benches/post_startup.py refuses to give t_start
(exit 1, no figure) when bias_ok never rose, when the settled core current lies outside 0.5 to 2 times the
core's 3.5 uA design value, or when the current still moves by more than 1% over the last 5 us. The case is
kept as the project's own row bias_settled_current (startup.core_ua within 1.75 to 7 uA at every corner).
