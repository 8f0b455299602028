#!/bin/sh
# Deliberate test crash for crates/characterise/tests/stopped.rs: sends SIGSEGV to the
# ngspice process that runs this script from its control block.
p=$PPID
while [ "$p" -gt 1 ]; do
    if [ "$(cat /proc/$p/comm)" = ngspice ]; then
        kill -SEGV "$p"
        exit 0
    fi
    p=$(awk '{print $4}' "/proc/$p/stat")
done
exit 1
