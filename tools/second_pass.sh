#!/bin/sh
# Second pass of an AC or noise bench, run by ngspice from its run folder:
# node voltages of the first pass (first_pass.txt, from 'print all') become the
# nodeset of a copy of the deck (run.sp) named second_pass.sp.
set -e
[ -s first_pass.txt ] || { echo "Error: no first_pass.txt" >&2; exit 1; }
[ -s run.sp ] || { echo "Error: no run.sp" >&2; exit 1; }
sed -n -e '/[#@(]/d' -e 's/^\([^ ]*\) = \([^ ]*\)$/.nodeset v(\1)=\2/p' first_pass.txt > nodeset.spice
[ -s nodeset.spice ] || { echo "Error: first pass gave no node voltages" >&2; exit 1; }
sed -e '1a .include nodeset.spice' run.sp > second_pass.sp
