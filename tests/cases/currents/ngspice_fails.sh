# ==============================================================================
# ngspice_fails.sh  Stand-in for an ngspice that stops on its deck
# ==============================================================================

echo "Error: Could not find include file nowhere.spice"
exit 3
