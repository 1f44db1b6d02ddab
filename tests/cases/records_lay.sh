# records test helper: lays hand-written signoff output into runs/CROSSING/spec
# and writes the mismatch sample runs of records_sample
records_lay() {
    for crossing in "$@"; do
        mkdir -p runs/$crossing/spec
        cp $CASES/records_${crossing}_values.csv runs/$crossing/spec/values.csv
        cp $CASES/records_${crossing}_table.md runs/$crossing/spec/table.md
    done
}
records_cross() {
    cp $CASES/records_config.toml $CASES/records_rows.toml .
    python3 $REPO/scripts/records.py crossings --config records_config.toml \
        --benches "step leak" --runs runs --out crossings.md --command "case" --no-run "$@"
}
# records_sample CORNER TEMP SAMPLE TEXT: one sample run, TEXT in its post.log
records_sample() {
    local dir=runs/$1/spec/hold/$1_temp_$2_sample_$3
    mkdir -p $dir
    printf '* run\n.option seed=%s method=gear\n.temp %s\n' $3 $2 > $dir/run.sp
    printf 'No. of Data Rows : 1\n' > $dir/run.log
    printf "$4" > $dir/post.log
}
records_mismatch() {
    python3 $REPO/scripts/records.py mismatch --config records_config.toml --bench hold \
        --runs runs --out mismatch.md --command "case" --no-run "$@"
}
