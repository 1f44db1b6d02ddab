# fit run cases: a made-up kit folder and a stand-in ngspice
# fake_ngspice MODE writes bin/ngspice, which runs in the deck's folder as
# "ngspice -b DECK": ok writes a line into each wrdata file of the deck, once
# it has checked the deck's two includes; error prints an ngspice error;
# silent writes nothing; crash exits 1; recovered does as ok after a source
# stepping failure and a transient operating point, stuck after a source
# stepping failure alone. Each prints the decks' end marker.
mkdir -p kit/ihp-sg13g2/libs.tech/ngspice bin
echo '* made-up .spiceinit' > kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit
echo '* header' > header.spice
echo '* cells' > cells.spice
export PDK_ROOT=$PWD/kit PATH=$PWD/bin:$PATH HERE=$PWD

fake_ngspice() {
    cat > bin/ngspice <<STUB
#!/bin/bash
deck=\$2
case $1 in
ok)
    grep -qx ".include \$HERE/header.spice" "\$deck" || { echo "no header include"; exit 3; }
    grep -qx ".include \$HERE/cells.spice" "\$deck" || { echo "no netlist include"; exit 3; }
    for out in \$(sed -n 's/^ *wrdata \([^ ]*\) .*/\1/p' "\$deck"); do echo "1 2" > "\$out"; done ;;
error) echo "Error: no such vector idrain" ;;
recovered|stuck)
    echo "Warning: source stepping failed"
    if [ $1 = recovered ]; then
        echo "Note: Transient op started"; echo "Note: Transient op finished successfully"
    fi
    for out in \$(sed -n 's/^ *wrdata \([^ ]*\) .*/\1/p' "\$deck"); do echo "1 2" > "\$out"; done ;;
silent) ;;
crash) exit 1 ;;
esac
echo fit_bench_done
STUB
    chmod +x bin/ngspice
}

fit_run() {
    python3 "$REPO/model/fit.py" run --header header.spice --netlist cells.spice --dir run
    echo "exit $?"
}
