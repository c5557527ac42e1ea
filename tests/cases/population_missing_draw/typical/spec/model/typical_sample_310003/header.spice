* typical sample 310003
