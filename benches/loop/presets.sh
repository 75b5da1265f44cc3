# Preset codes of the loop bench

# Set the first band and amp codes tried at a corner. The bench moves the band from here until
# 27.9 x 150 MHz falls inside the tuning window, and takes the amp code that the oscillator
# bench calibrates for that band. Each band tried costs a fit of about 2.7 processor-minutes, so
# tt, ss and ff start at the band whose 0.6 V frequency in the model's parameter file of that
# corner lies nearest 4.185 GHz.
preset() {
    case $1 in
        tt) band=15; amp=10 ;;
        ss) band=8; amp=10 ;;
        ff) band=24; amp=10 ;;
        ss_cold|ff_hot_low|ss_fast_passives|ff_slow_passives) band=14; amp=10 ;;
        *) echo "error: no preset codes for corner $1" >&2; return 1 ;;
    esac
}
