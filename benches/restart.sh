#!/bin/sh
# restart.sp for benches/restart.ctl, in the run folder: signoff's run file less its control blocks and its
# .end, then the restart marker and the node voltages at the restart point
set -e
sed -e '/^\.control/,/^\.endc/d' -e '/^\.end\>/d' run.sp > restart.sp
printf '.csparam restart_loaded = 1\n.include snap.ic\n.end\n' >> restart.sp
