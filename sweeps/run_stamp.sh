#!/bin/sh
# The head of a record target's run.txt, one "key value" a line: the sources' commit (the plots and record
# tables that the record targets rewrite are not counted as changes), the date, signoff's and ngspice's
# versions, and the command given as the first argument.
# Usage: sh sweeps/run_stamp.sh "make TARGET (sh sweeps/SCRIPT.sh)" > OUT/run.txt
echo "commit $(git rev-parse --short HEAD)$([ -z "$(git status --porcelain -- . ':!doc/curve_*.png' ':!doc/records')" ] || echo ' with uncommitted changes')"
echo "date $(date -u +%Y-%m-%dT%H:%MZ)"
signoff --version
echo "ngspice $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9][^ ]*' | head -1)"
echo "command $1"
