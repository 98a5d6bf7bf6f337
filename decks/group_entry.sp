* Entry {index}: {label}
echo ebcor entry {index} begin
destroy all
{alters}
{tran}
{measures}
{checks}
echo ebcor entry {index} end
