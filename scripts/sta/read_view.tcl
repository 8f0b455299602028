# Reads every Liberty file named in ARK_LIBS (space-separated) and reports what OpenSTA makes of it.
foreach path $::env(ARK_LIBS) {
    read_liberty $path
    puts "ARK_READ $path"
}
