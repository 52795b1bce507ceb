#!/bin/sh
# Write rc_ngspice.bin.raw and rc_ngspice.ascii.raw: real ngspice raw files of the
# RC deck rc_deck.cir (AC, transient and noise plots in one file), for the tests.
# Run from anywhere: sh tests/cases/make_rc.sh  (needs ngspice; takes a second)
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$here/rc_deck.cir" "$work/"
cd "$work"
printf 'set num_threads=1\n' > .spiceinit
ngspice -b -r rc.bin.raw -o bin.log rc_deck.cir > /dev/null || { cat bin.log; exit 1; }
printf 'set num_threads=1\nset filetype=ascii\n' > .spiceinit
ngspice -b -r rc.ascii.raw -o ascii.log rc_deck.cir > /dev/null || { cat ascii.log; exit 1; }
cp rc.bin.raw "$here/rc_ngspice.bin.raw"
cp rc.ascii.raw "$here/rc_ngspice.ascii.raw"
