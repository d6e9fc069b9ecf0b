* runmode: gt_seq's outputs as it holds them with no restore under way
* rs1 rs2 low, each through 1 kOhm (a standard cell's output); ovr1 and ovr2 into the
* synchronisers' flip-flop inputs and their wire
Vrs rss 0 0
Rrs1 rss rs1 1k
Rrs2 rss rs2 1k
Covr1 ovr1 0 20f
Covr2 ovr2 0 20f
