#!/usr/bin/env bash
# Every sign-off and the edges bench start together, because the whole
# converter's and the pair's frame benches leave most cores idle near their
# end. Each log is printed once its run has ended, in a fixed order.
set -u
cd "$(dirname "$0")/.."
mkdir -p build

python=${PYTHON:-python3}
configs=(tac_pair tac tac_core tac_ramp tac_spad_fe)
declare -A job
for config in "${configs[@]}"; do
    signoff run "signoff/$config.toml" > "build/$config.signoff.log" 2>&1 &
    job[$config]=$!
done
signoff sim signoff/tac.toml edges --corner tt,ss_cold,ff_hot --samples 0 > build/tac.edges.log 2>&1 &
edges=$!

status=0
for config in "${configs[@]}"; do
    wait "${job[$config]}" || status=1
    cat "build/$config.signoff.log"
done
wait "$edges" || status=1
cat build/tac.edges.log

"$python" -m tac.bounds build/signoff/tac build/signoff/tac.sim.edges build/signoff/tac_pair || status=1
"$python" scripts/bench_times.py build/signoff/tac build/signoff/tac.sim.edges build/signoff/tac_core \
    build/signoff/tac_ramp build/signoff/tac_spad_fe build/signoff/tac_pair
exit $status
