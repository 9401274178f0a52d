# One build at a time

## 1 Problem

The benches that signoff runs side by side each call make before they start, so that a tree built by hand and a fresh clone behave alike. With the Verilated logic in the build, two of these makes could rebuild build/link/verilated at once. One such build failed with missing dependency files while another make was writing the same folder, and the Verilator rule empties that folder first, so a second make could also delete a library that the first was linking.

## 2 Fix

Every bench script now builds through benches/build.sh, which takes one lock (flock on build/.build.lock) around its make, so concurrent benches wait for each other and then find their targets up to date. .ci/run builds the tools and the Verilated logic once before signoff starts, and installs util-linux for flock. The fault runs, which rebuild a patched copy of the tree, take the lock of that copy.
