# Preset codes of the loop bench

# Set the first band and amp codes tried at a corner. The bench moves the band from here until
# 27.9 x 150 MHz falls inside the tuning window, and takes the amp code that the oscillator
# bench calibrates for that band.
preset() {
    case $1 in
        tt|ss|ff|ss_cold|ff_hot_low|ss_fast_passives|ff_slow_passives) band=14; amp=10 ;;
        *) echo "error: no preset codes for corner $1" >&2; return 1 ;;
    esac
}
