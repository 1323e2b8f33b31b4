%{title}

.include %{models}
.include %{subckts_file}
.option noinit
.temp %{temp}

%{source}

%{stages}
%{subckts}
.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
%{measures}
.endc
.end
