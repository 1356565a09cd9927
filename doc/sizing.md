# kv_tspc_dff_1: sizing

<!-- begin table -->
<!-- end table -->
