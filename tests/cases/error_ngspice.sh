#!/bin/sh
# Fake ngspice that stops on an error

echo "fake ngspice on $2"
echo "Error: unknown subckt: xdut dalyx_detff_1"
exit 1
