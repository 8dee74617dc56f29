# Divider bench timed out in CI

The divider bench needs about three minutes of CPU a corner, so it was given 20 minutes. In the clean-clone CI run on 46206bf its runs at tt waited for cores of the shared pool behind the blocks and loop benches of all three corners, and the first ratio started only 19 minutes after the bench. signoff stopped it at 20 minutes, so divider_count_alone had no value at tt and the fault aimed at it could not be judged. The bench now has 60 minutes, as the dynamics bench has 30 for the same wait.
