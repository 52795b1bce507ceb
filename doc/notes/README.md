# Design notes

One note per design failure met while building Semlina, with its cause and fix. The
figures in a note come from `signoff sim signoff/semlina.toml BENCH --corner CORNER` (or the
cell script named in the note) run on the circuit as it stood at that step; those run folders
were scratch and are not kept. The figures of the finished first cut are those of the README,
which name their run.
