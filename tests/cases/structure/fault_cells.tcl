# Cell list for the structure run on the follower without its substrate ring
set cells {
    follower_iso {follower_iso fingers 10 w 10 l 0.5}
}
