#!/bin/sh
# Build and run the MASH's self-checking bench (Icarus 13). Prints "N passed, N failed";
# exits non-zero on a failure. Build output goes to build/rtl/ (ignored by git).
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/tb_mash111.vvp rtl/mash111.sv tests/rtl/tb_mash111.sv
vvp -n build/rtl/tb_mash111.vvp
