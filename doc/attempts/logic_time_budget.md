# Logic bench run time

The plan gives the logic bench 2 minutes. Its 21 cases took 261 s of wall time in the whole CI run of commit e90618e, in four Icarus shards of about 100 s of case time each, beside the model benches. The re-centring case alone takes 78 to 180 s depending on the load, and every case drives the controller from Python a clock edge at a time.

## Attempt 1: Verilator under the same cocotb bench

The bench's cocotb module was run unchanged on Verilator 5.046 (`--timing`, `-O2`) through a scratch copy of the runner in `build/`, case by case, with the committed tt parameter set and seed 1, at commit 8a89cfc and a load average of 8 to 9 on 8 cores.

| Case | Icarus (s) | Verilator (s) | Note |
|---|---|---|---|
| recentre | 88.3 | 40.1 | both at once, same load |
| bringup_tt | 17.8 to 42.3 | 8.5 | Icarus from two earlier whole-bench runs |

The re-centring case found the same codes in both (dly 45, best dly 46, window 18 to 50, Vrefs 38, 32, 38, 37, 32, 38 in its tt sub-case), and no check failed. Verilator builds the controller in 20 to 25 s, once per shard.

Not kept yet. Verilator has no unknown value, so the reset test, which must fail on any unknown output after reset, has to stay in Icarus, and every case's expectations would need a whole-bench comparison of both simulators first. If the other cases speed up as these two did, Verilator would about halve each shard's case time, which with the builds comes near the plan's 2 minutes.
