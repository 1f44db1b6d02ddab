# lays out the cross-zap and sequence runs as signoff sim leaves them:
# records_domains_run VBUF_POSITIVE SEQ_UA. Every positive pad zap reads
# VBUF_POSITIVE but pad 5 of B, which reads 2 V more; negative pad zaps
# 2.5 V; the VDD pad 2.3 V positive and 1.7 V negative; gates 3 V,
# offsets 1 V, the link 0.7 mA/um. Every sequence run reads SEQ_UA but
# ss_cold with VDD_A 3.6 V and VDD_B 3.0 V, which reads 1.5 uA; clamp
# currents 0.5 mA.
records_domains_run() {
    local bench sign side pol pad folder
    for bench in cross_zap cross_zap_back; do
        folder=runs/cross/spec/$bench/tt_pads_8.0_temp_27.0
        mkdir -p "$folder"
        : > "$folder/run.log"
        if [ $bench = cross_zap ]; then sign=pos; else sign=neg; fi
        for side in a b; do
            pol=$sign
            if [ $side = b ]; then
                if [ $sign = pos ]; then pol=neg; else pol=pos; fi
            fi
            for pad in 1 2 3 4 5 6 7 8; do
                local vbuf=2.5
                if [ $pol = pos ]; then vbuf=$1; fi
                if [ $side$pad$pol = b5pos ]; then vbuf=$(awk -v v="$1" 'BEGIN {print v + 2}'); fi
                {
                    echo "vbuf_cross_$side${pad}_$pol = $vbuf"
                    echo "xing_gate_$side${pad}_$pol = 3"
                    echo "vss_offset_$side${pad}_$pol = 1"
                    echo "link_jd_$side${pad}_$pol = 0.7"
                } >> "$folder/run.log"
            done
        done
        local rail=2.3
        if [ $sign = neg ]; then rail=1.7; fi
        {
            echo "rail_cross_vdda_$sign = $rail"
            echo "xing_gate_vdda_$sign = 3"
            echo "vss_offset_vdda_$sign = 1"
            echo "link_jd_vdda_$sign = 0.7"
        } >> "$folder/run.log"
    done
    local corner temp a b ua
    for corner in ff_hot ss_cold; do
        temp=85.0
        if [ $corner = ss_cold ]; then temp=-20.0; fi
        for a in 3.0 3.6; do
            for b in 3.0 3.6; do
                folder=runs/sequence/$corner/spec/sequence/${corner}_temp_${temp}_vdda_${a}_vddb_${b}
                mkdir -p "$folder"
                printf '* run\n.param vdd=3.3\n.param vdda=%s\n.param vddb=%s\n' $a $b > "$folder/run.sp"
                ua=$2
                if [ $corner$a$b = ss_cold3.63.0 ]; then ua=1.5; fi
                printf 'seq_ua = %s\nseq_clamp_ma = 0.5\n' $ua > "$folder/run.log"
            done
        done
    done
}

# writes the record from the folders laid out, without simulating
records_domains() {
    python3 $REPO/scripts/records.py domains --config signoff/lisca.toml \
        --crossings $CASES/records_domains_crossings.toml \
        --no-run --runs runs --out domains.md --command "make domains"
}
