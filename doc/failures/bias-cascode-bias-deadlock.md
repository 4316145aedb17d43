# bias: cascode bias deadlock at start-up

The first operating point left every mirror off even with the start-up pulling vbp to ground. The cascode gate vbc is pulled down only by a sink mirrored from vbn, and vbn is fed through a cascode, so each waited on the other and vbc stayed at 1.75 V. The start-up now pulls vbc down as well as vbp (XMS4). The DC run of `bias_ac` at tt showed the fault (vbp 0.06 V, vbc 1.75 V, all outputs near 2 uA).
